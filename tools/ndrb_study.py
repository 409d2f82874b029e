"""Schematic-level study of the row-biased MOS-NDR C-element (igdar__ndrcbN_1 + igdar__ndrbias_1).

One bias cell (R input-replica PMOS 0.42/1.0, gates low, into a diode of D unit NMOS)
drives NB; in the C-element the inner NMOS switch MNDR (swf fingers sw/lsw, gate NDRG)
sits in series with a limiter of NC unit NMOS (gate NB), so Ip ~ NC/D x R x I1.
Each sample = one bias + one cell (own mismatch draws), an igdar__inv_1-sized inverter on Y.
Y of every sample is forced by one swept source through its own 0 V ammeter (F = I(load) - I(inputs)).

  python3 tools/ndrb_study.py N [key=value ...]      keys: see P below
  sec=tt,ss,ff,sf,fs (corners, no mismatch, 1 sample) or sec=tt_mm,...,mc with n=samples seeds=k
Prints per condition: mean Vp, V(NB), Ip/I1, g_lo and g_set (fractions of Ip: min, mean, sd,
mean/sd), L2/VDD max, H1/VDD min, Iv min, failing samples and why.
The drawn cells (cells/ndrcb/) use, for the C4 and the C6:
  python3 tools/ndrb_study.py 4 r=4 d=4 uw=0.84 ul=1.0 nc=4 swf=1 lin=2.0 lni=0.5 wpi=0.42 lv=0 nv=3.0
  python3 tools/ndrb_study.py 6 r=4 d=4 uw=0.84 ul=1.0 nc=6 swf=2 lin=2.0 lni=0.5 wpi=0.42 lv=0 nv=3.0
(lv=0: no PMOS valley device; nv: L of the diode-connected NMOS valley device). The drawn
cells are judged by char/ndr.tcl and char/mc.tcl on their extracted netlists.
"""
import subprocess, numpy as np, os, sys
from multiprocessing import Pool
LIB = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
WD = os.path.abspath("build/ndrb_study")
P = dict(r=4, d=8, uw=0.42, ul=1.0, nc=7, sw=0.42, swf=2, lsw=0.5, wpi=0.42, lpi=0.5,
         lni=0.5, lv=0.5, win=0.42, lin=1.0, n=1, seeds=1, sec="tt,ss,ff,sf,fs", vdds="3.0,3.3,3.6",
         nl=0.75, pl=1.5, nv=0.0)
N_ = "sky130_fd_pr__nfet_g5v0d10v5"; P_ = "sky130_fd_pr__pfet_g5v0d10v5"

def netlist(N, p):
    s = ".subckt bias NB VPWR VGND\n"
    for k in range(p['r']): s += f"XR{k} NB VGND VPWR VPWR {P_} w={p['win']} l={p['lin']}\n"
    for k in range(p['d']): s += f"XD{k} NB NB VGND VGND {N_} w={p['uw']} l={p['ul']}\n"
    s += ".ends\n"
    s += f".subckt cel Y NB VPWR VGND {' '.join('I%d' % k for k in range(N))}\n"
    for k in range(N): s += f"XI{k} Y I{k} VPWR VPWR {P_} w={p['win']} l={p['lin']}\n"
    s += f"XPI G Y VPWR VPWR {P_} w={p['wpi']} l={p['lpi']}\nXNI G Y VGND VGND {N_} w=0.42 l={p['lni']}\n"
    if p['lv'] > 0: s += f"XV Y VGND VGND VPWR {P_} w=0.42 l={p['lv']}\n"
    if p['nv'] > 0: s += f"XNV Y Y VGND VGND {N_} w=0.42 l={p['nv']}\n"
    for k in range(p['swf']): s += f"XSW{k} Y G M VGND {N_} w={p['sw']} l={p['lsw']}\n"
    for k in range(p['nc']): s += f"XL{k} M NB VGND VGND {N_} w={p['uw']} l={p['ul']}\n"
    s += ".ends\n"
    s += f".subckt inv A Y VPWR VGND\nXP Y A VPWR VPWR {P_} w={p['pl']} l=0.5\nXN Y A VGND VGND {N_} w={p['nl']} l=0.5\n.ends\n"
    return s

def run(args):
    N, sec, p, seed, tag = args
    n = p['n']
    mm = sec.endswith("_mm") or sec == "mc"
    d = f"* ndrb study\n.lib {LIB} {sec}\n"
    if sec == "mc": d += ".param MC_MM_SWITCH=1\n"
    d += f".option seed={seed}\n" + netlist(N, p) + "VDD vdd 0 3.3\nVY y 0 0\n"
    d += "".join(f"V{k} i{k} 0 3.3\n" for k in range(N))
    for s in range(n):
        d += f"Va{s} y y{s} 0\nXb{s} nb{s} vdd 0 bias\nXc{s} y{s} nb{s} vdd 0 {' '.join('i%d' % k for k in range(N))} cel\n"
        d += f"Xo{s} y{s} o{s} vdd 0 inv\n"
    d += ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption klu\n"
    files = []
    pats = (0, 1, N - 1, N)
    for v in [float(x) for x in p['vdds'].split(",")]:
        d += f"alter vdd {v}\n"
        for k in pats:
            for j in range(N): d += f"alter v{j} {0 if j < k else v}\n"
            f = f"{WD}/{tag}_{sec}_{seed}_{v}_{k}.txt"
            d += f"dc vy 0 {v} 0.005\nwrdata {f} " + " ".join(f"i(va{s})" for s in range(n)) + " " + " ".join(f"v(o{s})" for s in range(n)) + " " + " ".join(f"v(nb{s})" for s in range(n)) + "\n"
            files.append((v, k, f))
    d += "quit\n.endc\n.end\n"
    fn = f"{WD}/{tag}_{sec}_{seed}.cir"
    open(fn, "w").write(d)
    r = subprocess.run(["ngspice", "-b", fn], capture_output=True, text=True)
    out = {}
    for v, k, f in files:
        if not os.path.exists(f): raise RuntimeError(r.stdout[-2000:] + r.stderr[-2000:])
        a = np.loadtxt(f, skiprows=1)
        out[(v, k)] = (a[:, 0], a[:, 1:1 + n], a[:, 1 + n:1 + 2 * n], a[:, 1 + 2 * n:1 + 3 * n])
    return sec, seed, out

def crossings_up(V, F):
    i = np.where((F[:-1] <= 0) & (F[1:] > 0))[0]
    return V[i]

def analyse(N, sec, res):
    rows = {}
    for (v, k), (V, F, O, NB) in res.items():
        rows.setdefault(v, {})[k] = (V, F, O, NB)
    out = []
    for v, pk in sorted(rows.items()):
        V = pk[0][0]
        n = pk[0][1].shape[1]
        st = dict(glo=[], gset=[], L2=[], H1=[], Iv=[], fail=0, why=[], Vp=[], Vnb=[], r=[])
        for s in range(n):
            F0 = pk[0][1][:, s]
            m = V < 2.5
            kp = int(np.argmax(F0 * m)); ip = F0[kp]
            kv = kp + int(np.argmin(F0[kp:])); vv = V[kv]; iv = F0[kv]
            lo = V < vv
            FN1 = pk[N - 1][1][:, s]; FN = pk[N][1][:, s]; F1 = pk[1][1][:, s]
            glo = np.max(FN1[lo]) / ip; gset = -np.max(FN[lo]) / ip
            l2 = crossings_up(V, FN1); h1 = crossings_up(V, F1)
            L2 = l2[0] if len(l2) else np.nan
            H1 = h1[-1] if len(h1) and h1[-1] > vv else np.nan
            # inverter readout at the stable points
            def outat(kk, x):
                return np.interp(x, V, pk[kk][2][:, s])
            f = []
            st['Vp'].append(V[kp]); st['Vnb'].append(pk[0][3][0, s]); st['r'].append(ip / (F0[kp] - pk[1][1][kp, s]))
            if glo <= 0: f.append("hold-low")
            if gset <= 0: f.append("set")
            if np.isnan(H1): f.append("hold-high")
            if np.min(F0[V > 0.05]) <= 0: f.append("reset")
            if not np.isnan(L2) and outat(N - 1, L2) < 0.9 * v: f.append("lvl-lo")
            if not np.isnan(H1) and outat(1, H1) > 0.1 * v: f.append("lvl-hi")
            st['glo'].append(glo); st['gset'].append(gset); st['L2'].append(L2 / v); st['H1'].append(H1 / v); st['Iv'].append(iv)
            if f: st['fail'] += 1; st['why'] += f
        out.append((sec, v, n, st))
    return out

if __name__ == "__main__":
    os.makedirs(WD, exist_ok=True)
    N = int(sys.argv[1]); p = dict(P)
    for a in sys.argv[2:]:
        k, v = a.split("="); p[k] = type(P[k])(v)
    jobs = [(N, sec, p, 1 + s, "s%d" % N) for sec in p['sec'].split(",") for s in range(p['seeds'])]
    with Pool(min(8, len(jobs))) as pool:
        rs = pool.map(run, jobs)
    agg = {}
    for sec, seed, res in rs:
        for (sec_, v, n, st) in analyse(N, sec, res):
            a = agg.setdefault((sec_, v), dict(glo=[], gset=[], L2=[], H1=[], Iv=[], fail=0, n=0, why=[], Vp=[], Vnb=[], r=[]))
            for key in ('glo', 'gset', 'L2', 'H1', 'Iv', 'Vp', 'Vnb', 'r'): a[key] += st[key]
            a['fail'] += st['fail']; a['n'] += n; a['why'] += st['why']
    wg = 1e9
    for (sec, v), a in sorted(agg.items()):
        g = np.array(a['glo']); h = np.array(a['gset'])
        sig = lambda x: (np.mean(x) / np.std(x)) if len(x) > 1 and np.std(x) > 0 else float('inf')
        print("%-6s %.1f Vp %.2f Vnb %.2f Ip/I1 %.2f n=%4d glo min %+.3f mean %+.3f sd %.3f (%.1fs) | gset min %+.3f mean %+.3f sd %.3f (%.1fs) | L2max %.2f H1min %.2f Ivmin %.3fuA | fail %d %s" % (
            sec, v, np.mean(a['Vp']), np.mean(a['Vnb']), np.mean(a['r']), a['n'], g.min(), g.mean(), g.std(), sig(g), h.min(), h.mean(), h.std(), sig(h),
            np.nanmax(a['L2']), np.nanmin(a['H1']), min(a['Iv']) * 1e6, a['fail'],
            {w: a['why'].count(w) for w in set(a['why'])} if a['why'] else ""))
    print("params", {k: p[k] for k in P})
