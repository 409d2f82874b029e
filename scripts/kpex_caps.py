#!/usr/bin/env python3
"""KLayout-PEX's 2.5D capacitance extraction of one cell, as a table for igdar::kpex.

usage: kpex_caps.py CELL.gds CELL RUN_DIR OUT.txt [LVSDB]
       kpex_caps.py --lvs LIST
Runs `kpex extract --pdk sky130A --2.5D --mode CC` (KLayout LVS for the nets,
then the analytical engine; with LVSDB, the nets of an LVS database that
--lvs wrote) and writes OUT.txt, one record a line:
  version KPEX_VERSION
  substrate NAME...             the substrate's names (in the cap lines, in the netlist)
  net NAME                      every net of the LVS netlist
  dev TYPE W L D G S B          every transistor (W, L in um)
  nwell NET AREA_UM2            the nwell area of each net
  cap NET1 NET2 KIND FF         KIND: overlap, sideoverlap (fringe), sidewall
                                (same layer), sidewall_gate (poly sidewall with
                                an edge along a transistor channel)
The sum of a pair's cap lines is checked against the engine's own summary (the
figures of the netlist it writes); a difference stops with an error.
--lvs: KLayout-PEX's LVS on every layout of LIST (lines "CELL.gds CELL DIR",
DIR/CELL.lvsdb.gz written) in one KLayout process (scripts/kpex_lvs.rb), with
the deck, parameters and dummy schematic KLayout-PEX itself uses.
Runs with the Python of build/kpex-venv (.ci/run installs scripts/kpex-requirements.txt there).
"""
import os
import subprocess
import sys
from collections import defaultdict

import klayout.db as kdb
from klayout_pex.klayout.lvs_runner import LVSRunner
from klayout_pex.kpex_cli import KpexCLI
from klayout_pex.pdk_config import PDK
from klayout_pex.rcx25 import extraction_results as xr
from klayout_pex.version import __version__


class CLI(KpexCLI):
    """The kpex command, keeping the extraction context (for the channels and the nwell)."""
    def run_kpex_2_5d_engine(self, args, pex_context, **kw):
        self.ctx = pex_context
        return super().run_kpex_2_5d_engine(args=args, pex_context=pex_context, **kw)


# KLayout-PEX keeps a sidewall capacitance's edges only in RC mode; the gate-edge
# test below needs them (CC mode, one sidewall record per edge: little memory)
def _keep_edges(self, cap):
    self.sidewall_table[cap.key].append(cap)


xr.CellExtractionResults.add_sidewall_cap = _keep_edges


def on_channel(edge, channels):
    """Whether the edge runs along a transistor channel (its middle on the channel's boundary),
    the test KLayout-PEX itself makes for the fringe of a gate edge"""
    if edge is None:
        return False
    middle = edge.bbox().center()
    return any(p.inside(middle) for p in channels.each())


# one thread for KLayout's LVS (KLayout-PEX asks for 22; make runs the cells side by side)
LVSRunner.SCRIPT_PARAMETERS['thr'] = '1'


def main(gds, cell, run_dir, out, lvsdb=None):
    cli = CLI()
    src = ['--lvsdb', lvsdb] if lvsdb else ['--gds', gds]
    cli.main(['kpex', 'extract', '--pdk', 'sky130A', '--2.5D', '--mode', 'CC', *src, '--cell', cell,
              '--out-dir', run_dir, '--threads', '1', '--cache-lvs', 'false', '--log-level', 'warning'])
    ctx = cli.ctx
    res = cli.rcx25_extraction_results.cell_extraction_results[cell]
    channels = ctx.mos_channels
    lines = [f"version {__version__}", f"substrate {ctx.tech.internal_substrate_layer_name} {ctx.substrate_net_name}"]
    circuit = ctx.top_circuit
    for net in circuit.each_net():
        lines.append(f"net {net.expanded_name()}")
    for d in circuit.each_device():
        dc = d.device_class()
        if not isinstance(dc, kdb.DeviceClassMOS3Transistor):
            sys.exit(f"kpex_caps: device {d.expanded_name()} of class {dc.name} is no MOS transistor")
        nets = [d.net_for_terminal(dc.terminal_id(t)) for t in ('D', 'G', 'S', 'B')]
        names = [n.expanded_name() if n is not None else '-' for n in nets]
        lines.append(f"dev {dc.name} {d.parameter('W'):.6g} {d.parameter('L'):.6g} {' '.join(names)}")
    for net, region in sorted(ctx.shapes_by_net_name_by_lvs_layer.get('nwell', {}).items()):
        lines.append(f"nwell {net} {region.merged().area() * ctx.lvsdb.internal_layout().dbu ** 2:.6g}")
    pair = defaultdict(float)

    def cap(a, b, kind, v):
        lines.append(f"cap {a} {b} {kind} {v:.9g}")
        pair[tuple(sorted((a, b)))] += v

    for k, es in res.overlap_table.items():
        for e in es:
            cap(k.net_top, k.net_bot, 'overlap', e.cap_value)
    for k, es in res.sideoverlap_table.items():
        for e in es:
            cap(k.net_inside, k.net_outside, 'sideoverlap', e.cap_value)
    for k, es in res.sidewall_table.items():
        for e in es:
            gate = k.layer == 'poly' and (on_channel(e.inside_edge, channels) or on_channel(e.outside_edge, channels))
            cap(k.net1, k.net2, 'sidewall_gate' if gate else 'sidewall', e.cap_value)
    # the same figures as the netlist KLayout-PEX writes
    summary = cli.rcx25_extraction_results.summarize().capacitances
    want = {tuple(sorted((k.net1, k.net2))): v for k, v in summary.items()}
    for key in set(want) | set(pair):
        if abs(want.get(key, 0.0) - pair.get(key, 0.0)) > 1e-9 + 1e-6 * abs(want.get(key, 0.0)):
            sys.exit(f"kpex_caps: pair {key}: records sum to {pair.get(key, 0.0)} fF, the engine's summary has "
                     f"{want.get(key, 0.0)} fF")
    with open(out, 'w', encoding='utf-8') as f:
        f.write('\n'.join(lines) + '\n')


def lvs_batch(listfile):
    rows = []
    with open(listfile, encoding='utf-8') as f:
        for line in f:
            if line.split():
                gds, cell, d = line.split()
                os.makedirs(d, exist_ok=True)
                sch = os.path.join(d, f"{cell}_dummy_schematic.spice")
                with open(sch, 'w', encoding='utf-8') as g:  # as KLayout-PEX writes it
                    g.write(f".subckt {cell} VDD VSS\n.ends\n.end\n")
                report = os.path.join(d, f"{cell}.lvsdb.gz")
                if os.path.exists(report):
                    os.remove(report)
                rows.append(f"{os.path.abspath(gds)} {report} {os.path.join(d, cell + '_extracted.cir')} {sch}\n")
    batch = os.path.abspath(listfile) + '.rows'
    with open(batch, 'w', encoding='utf-8') as f:
        f.writelines(rows)
    params = {**LVSRunner.SCRIPT_PARAMETERS, 'verbose': 'false'}
    deck = PDK.SKY130A.config.pex_lvs_script_path
    rb = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'kpex_lvs.rb')
    exe = os.environ.get('KPEX_KLAYOUT_EXE', 'klayout')
    r = subprocess.run([exe, '-b', '-r', rb, '-rd', f"deck={deck}", '-rd', f"list={batch}",
                        '-rd', 'params=' + ','.join(f"{k}={v}" for k, v in params.items())],
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    print('\n'.join(l for l in (r.stdout + r.stderr).splitlines() if 'Memory Usage' not in l))
    return r.returncode


if __name__ == '__main__':
    if len(sys.argv) == 3 and sys.argv[1] == '--lvs':
        sys.exit(lvs_batch(sys.argv[2]))
    if len(sys.argv) not in (5, 6):
        sys.exit(__doc__)
    main(*[os.path.abspath(a) if i != 1 else a for i, a in enumerate(sys.argv[1:])])
