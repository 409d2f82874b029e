# Igdar

A SKY130 standard-cell library for 3.3 V asynchronous control, built only from
the kit's thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5` (L >= 0.5 um). Its aim is a family of Muller
C-elements for completion detection over dual-rail words, centred on a compact
MOS-NDR inverted C-element. This release holds the row template, the per-cell
pipeline, the basic cells, the MOS-NDR C-elements C2/C4/C6, the stacked static
C-elements C2/C4, the tree-and-latch C4 after Wuu and Vrudhula, a dual-rail latch,
LEF and Liberty at three corners (see `reports/cells.md`, `reports/compare_hvl.md`,
`reports/paper_compare.md`).

## Two commands

```
make -j$(nproc)          # build the library: every cell, its checks, reports/
make -j$(nproc) test     # the same, then tally every check: "N passed, M failed"
```

`.ci/run` runs exactly the second. `make help` lists the per-cell targets
(`make drc-igdar__inv_1`, `make lvs-igdar__inv_1`, `make sim-igdar__inv_1`, ...).

## Prerequisites

On PATH: `magic` (8.3), `netgen`, `klayout`, `xschem`, `ngspice` (45), `iverilog`/`vvp`,
`tclsh` 8.6, GNU make. `PDK_ROOT` must point at an open_pdks install holding `sky130A`
(its `libs.tech` magic, netgen, klayout, xschem and `combined/sky130.lib.spice`).
The first make step checks all of these and stops with a message naming what is
missing. The hvl comparison reads `../shared/anchors/sky130_fd_sc_hvl_anchor.csv`
where it lies (the kit's hvl library is not installed here); without it the ratio
column is left empty.

## The row template (`tech/rules.tcl`)

One rule table holds every number; the Magic procedures in `tech/layout.tcl` and
every cell script read it, so one changed value redraws every cell (the Makefile
makes every layout depend on the table).

- Row 4.07 um = 11 met1 pitches of 0.37 um; SITE `igdar_site` 0.48 x 4.07 um.
- li1 tracks: x at 0.24 + 0.48 k (site centres), y at 0.185 + 0.37 j (the met1
  pitch). Every signal pin is a li1 shape covering one track crossing.
- VPWR / VGND: met1 rails 0.48 um wide centred on the row edges (half in each of two
  abutted rows, so flipped rows share them), over a 0.17 um li1 rail, joined by an
  mcon at every site centre. 0.48 um carries ~1.4 mA at the met1 DC EM limit, far
  above what a 30 um span of x4 drivers draws, and matches the met1 rails of the
  kit's libraries so abutment with their conventions is natural.
- nwell from y = 1.72 um to the top edge in every cell; nsdm below 1.72, psdm above
  (MASKHINTS cover the whole band so abutting cells leave no slit), hvi over the
  whole cell, hvntm over the n band. NMOS fingers 0.42-1.00 um, PMOS 0.42-1.67 um;
  gates contact on li1 track 4 (y = 1.665).
- Taps are separate cells (`igdar__tap_4`, 4 sites). The kit's latch-up rules LU.2/LU.3
  allow 15 um from any diffusion to a tap, so taps go at most 30 um apart in a row.
  The TAP's hvntm and implant shapes are drawn so it abuts any neighbour, in any
  row offset (see the comments in `tech/rules.tcl`); that is why it is 4 sites.

## Cells (this release)

| cell | function |
|---|---|
| igdar__inv_1/2/4 | Y = !A |
| igdar__tiehi_1, igdar__tielo_1 | HI = 1, LO = 0 through a cross-coupled pair (no gate on a rail) |
| igdar__decap_4/8 | NMOS (gate VPWR) + PMOS (gate VGND) capacitors, measured C in the report |
| igdar__fill_1/2/4 | rails, wells, implants only |
| igdar__tap_4 | nwell to VPWR, substrate to VGND |
| igdar__nand2_1, igdar__nor2_1 | Y = !(A&B), Y = !(A\|B) |
| igdar__or2_1 | X = A\|B (NOR2 + inverter) |
| igdar__buf_2/4 | X = A |
| igdar__ndrc2_1/4/6 | MOS-NDR inverted Muller C-element: Y = 0 when all inputs are 1, Y = 1 when all are 0, else Y holds |
| igdar__cstk2_1, igdar__cstk4_1 | stacked static Muller C-element, **Y not inverted**: Y = 1 when all inputs are 1, 0 when all are 0, else Y holds; **weak keeper** |
| igdar__ctree4_1 | tree-and-latch Muller C-element (Wuu and Vrudhula 1993), 4 inputs, **Y not inverted**, ratio-free latch (no keeper) |
| igdar__drlatch_1 | dual-rail latch (one bit slice): QT = DT, QF = DF while EN = 1; QT, QF hold while EN = 0 |

### The MOS-NDR C-elements (`cells/ndrc/`)
N input PMOS (0.42/1.0) in parallel from VPWR to Y against an NDR load from Y to
VGND: the inner NMOS `MNDR` (Y to VGND, gate `NDRG`), the inverter `MPINV`/`MNINV`
(0.42/0.5) from Y to `NDRG`, and the valley PMOS `MPVAL` (0.42/0.5, source Y, gate
and drain VGND) whose current lets Y fall back when every input turns off.
`MNDR` is 0.42/1.25 (C2), 2 x 0.42/1.1 (C4), 2 x 0.42/0.65 (C6): each finger stays
drawable at half width. The paper's valley device sits in its own n-well tied to Y;
on this row it cannot: a second HV n-well must stay 2.0 um (nwell.8) from the row's
n-well band, more than the 1.72 um below it. `MPVAL`'s body is therefore the row
n-well (VPB); at L = 0.5 it still gives ~1 uA at the valley (measured, schematic
level, tt 3.3 V) and keeps Y at ~2.3 V with one input on. The output swing is
reduced (low ~0.5-0.7 V with N-1 inputs on, high ~2.3 V with one on), so the sim
states a 35 % level limit and checks that an `igdar__inv_1` behind Y restores full
rail (10 %). Reset is set by the valley current: the Liberty of these cells uses a
smaller load range (to 20 fF) and a 40 ns edge window.

### The stacked static C-elements (`cells/cstk/`)
The conventional gate: A..D drive a series NMOS stack (0.84/0.5 each, A next to VGND)
and a series PMOS stack (1.2/0.5 each, A next to VPWR) onto the inner node YB, so YB
is an inverted C-element; an output inverter (0.84/1.2) gives **Y, not inverted**. A
**weak keeper** (a feedback inverter from Y back to YB, 0.42 wide, L 2.0 um in C2 and
3.0 um in C4, in its own diffusion island) holds YB while neither stack conducts. It is
ratioed: each stack must overpower it. Sized by a schematic-level sweep while designing
(not part of the build; the extracted cells are then checked at tt and ss by the function
check and switch at all three corners in characterisation): C4 keeper at L 2.0 lost against the 4-PMOS stack at sf, -40 C, 3.0 V; at L 3.0 the
stack wins down to 2.7 V (Y falls 1.4 ns after the last input); C2 keeper at L 1.0 lost
at sf, -40 C, 3.0 V; at L 2.0 it wins at 2.7 V. Only the keeper gate route uses met1.

### The tree-and-latch C4 (`cells/ctree/`)
After Wuu and Vrudhula (1993) as the DoCEIS paper describes it (the 1993 paper itself is
not in shared/refs): a NAND tree (NAND2(A,B), NAND2(C,D), then NOR2) gives S = 1 when all
four inputs are 1; a NOR tree (NOR2(A,B), NOR2(C,D), then NAND2) gives RB = 0 when all are
0; a latch holds YB between: pull-down S || (Y . RB), pull-up RB || (S . Y), then an
output inverter, so **Y is not inverted** and nothing fights (S = 1 and RB = 0 never occur
together; the feedback branches are opened by S and RB, **no weak keeper**). Tree and latch
devices are at the kit minimum 0.42/0.5 (the paper's tree used minimum devices), the output
inverter 0.84/1.2. Layout: each input pair's NAND2 series side and NOR2 parallel side share
one diffusion run (5 columns for both gates), five islands, met1 bars between them.

### The dual-rail latch (`cells/drlatch/`)
The storage of one bit slice of a dual-rail register. Ports: **DT, DF** (true and false
data rails), **EN** (enable), **QT, QF** (true and false rails out), VPWR/VGND/VPB/VNB.
Function (Verilog model `cells/drlatch/drlatch.v`, both rails independent):
- EN = 1: transparent, QT = DT and QF = DF (every rail code passes, the empty 00 spacer
  and the invalid 11 included: the latch does not judge validity);
- EN = 0: QT and QF hold the values they had when EN fell.
A data edge at the instant EN falls has no defined result (as in any latch): the
Liberty gives setup and hold to EN's falling edge, and the function vectors
(`tests/cases/vectors/igdar__drlatch_1.vec`) never move data and EN in one step.
Circuit per rail: a clocked inverter D -> X (on while EN = 1), a clocked inverter
Q -> X (on while EN = 0), an inverter X -> Q; one inverter EN -> ENB serves both rails.
Static and ratio-free (no keeper). Split gates (NMOS and PMOS halves of one poly column
on EN and ENB) keep each rail on one diffusion run; EN and ENB run on met1.

### State-holding cells in Liberty and in the checks
- C-elements (ndrc, cstk, ctree): a **`statetable`** ("all inputs H : - : H", "all L :
  - : L", any mixed pair : N; inverted for ndrc) with `state_function : "IQ"` on Y, and
  one combinational arc per input, characterised with the other inputs already at the
  final level (the last input to agree switches Y). OpenSTA times through them
  (`tests/cases/sta_chain.v`: cstk4 -> cstk2 -> ctree4 is its longest path).
- The dual-rail latch: **two `latch` groups** (`latch (IQT, IQTN) { enable : "EN";
  data_in : "DT"; }`, the same for IQF from DF), EN marked `clock : true`, Q `function :
  "IQT"` / `"IQF"`; arcs D -> Q (combinational, positive unate, EN high) and EN -> Q
  (`rising_edge`, non_unate); scalar `setup_falling` / `hold_falling` of DT and DF to EN.
  OpenSTA reads both latch groups with no warning and, with EN as a clock
  (`tests/cases/sta_latch.v` + `.sdc`), reports the path into the latch with time
  borrowing and the path out of it (the check requires both).
- The Verilog models hold state exactly as the circuits do (`always @*` with an
  incomplete `if`): the function check compares them vector by vector.

Each cell lives in `cells/<function>/`: the xschem schematic and symbol
(`<cell>.sch`, `.sym`), the Magic Tcl layout script (`<cell>.tcl`), the Verilog
model (`<function>.v`) and `cell.tcl` (kind and description).
`tools/mkschem.tcl` writes a first schematic from a device table when a cell is created.

## Views
- LEF: Magic `lef write` per cell (pins from the port labels on li1, OBS for the rest),
  plus `lef/igdar_site.lef` from the rule table. Committed under `lef/`.
- Liberty: `lib/igdar__tt_025C_3v30.lib`, `igdar__ss_100C_3v00.lib`,
  `igdar__ff_n40C_3v60.lib`. NLDM 5 slews x 5 loads (delay, transition, internal
  energy), leakage per input state, rise/fall pin capacitance, function strings;
  the C-elements carry a `statetable`, the dual-rail latch two `latch` groups with
  setup/hold (see above). Thresholds: delays at 50 %, transitions
  35-65 % (the NDR cells' reduced swing; see `char/liberty.tcl`).
- The characteriser is our own Tcl driving ngspice (`char/liberty.tcl`): it reads
  the Magic R+C netlists directly, writes one deck per cell and corner (models
  loaded once per deck), and its stimulus for state-holding cells (set the other
  inputs first, then the last input decides) is a few lines of Tcl. The registry
  characterisers we could use (charlib, librecell's lctime) either want their own
  netlist and cell descriptions or do not handle a reduced-swing, valley-current
  state element; adapting them would have been more code than this.
- Deck economy (measured): ngspice's subcircuit expansion of the kit's devices grows
  faster than linearly with the devices in one deck (1200 devices 31 s, 300 3.7 s), and
  every bench costs as much per time step when idle as when busy. So one bench per arc
  and load runs through the five input slews one after another, each in a window of
  t0 + 2 x 2 (ramp + 3 ns) (the MOS-NDR cells keep their 40 ns half-windows); the
  latch's enable arcs (twice as long) get their own deck; the KLU solver is used (same
  results to 2e-4). cstk4 went from 128 s to 27 s per corner. Latch setup/hold: one
  deck of four benches, each a sweep of 31 trials (-1.0 to +2.0 ns in 0.1 ns steps,
  slew 0.4 ns), the constraint being the smallest value from which all larger pass.
- `make views` regenerates everything into `build/views/`; the test fails when a
  committed file differs; `make views-update` copies the new views in.
  `build/reports/char_benchmark.md` records the characterisation time per cell deck.

## What `make test` checks, per cell

1. xschem netlist (LVS reference, written from the schematic, never from layout);
2. Magic draws the cell, writes GDS, an LVS netlist and an R+C netlist (extresist);
3. DRC: the cell between two TAP cells, Magic `drc(full)` and the kit's
   `sky130A_mr.drc` with feol, beol and offgrid; both must report 0;
4. netgen LVS against the xschem netlist: "Circuits match uniquely" and no property
   errors (cells with no devices: no devices in the layout and equal port sets);
5. ngspice on the extracted R+C netlist at tt_025C_3v30 and ss_100C_3v00 (models
   loaded once per corner for all cells), every input vector compared with the
   Verilog model; every output within 10 % of VDD of its rail after each 10 ns step,
   10 fF load. Tie cells: level within 5 % of VDD with 10 uA pulled against it.
   Decaps: capacitance from a 1 MHz AC probe, must exceed 1 fF;
6. library-wide: an abutment array (every ordered pair of cells side by side, three
   rows R0 / MX / R0 sharing both rails, taps inserted at the latch-up span) clean in
   both DRC decks, and a flat extraction of TAP | inv | TAP showing both bodies on
   their rails.

7. LEF: every PIN rectangle lies on a shape of the same net in the GDS
   (`scripts/lefcheck.py`, KLayout's netlist extractor over li1/mcon/met1 and labels);
8. views: committed `lef/` and `lib/` equal the regenerated ones; OpenSTA reads each
   Liberty with no warning and times `tests/cases/sta_chain.v` (every logic cell);
   one arc per logic cell re-simulated in a fresh deck lands within 10 % of the
   committed tt table.

   A second OpenSTA case, `tests/cases/sta_latch.v` with `sta_latch.sdc`, clocks the
   dual-rail latch by EN; the `# expect:` lines of the .sdc must all be in the report.
9. damage (`tests/damage/`, `mk/damage.mk`, faults in `tests/cases/damage/`): copies of
   the built cells are damaged under `build/damage/` and each must be caught, while an
   undamaged control copy passes: a li1 (and poly) spacing cut below its rule (Magic and
   KLayout both fail), the only contacts of a node erased (LVS), two inputs swapped or an
   inner node cut (LVS and, where it changes function, the extracted-netlist sim), every
   LEF pin moved off its shape (lefcheck), a Liberty delay halved (re-simulation). A
   KLayout XOR of diff/poly/met1 finds no Igdar cell equal to any of ~4000 kit cells, and
   finds a kit cell copied into the set (self-test). Planted faults the mission names
   (`tests/cases/damage/planted.txt`): a dual-rail latch copy with DT and EN (and one
   with DF and EN) swapped must fail **the function check** (its result names it; LVS is
   reported but does not count), while an undamaged copy passes. `make damage` runs only these.
10. `make ndr` (not part of the test): `reports/ndr.md`, the MOS-NDR load I-V at
   tt/ss/ff/sf/fs x 3.0/3.3/3.6 V, output levels, static currents and hold-window margins
   of C2/C4/C6 from the extracted cells, PNG plots in `build/reports/`.

11. `make paper` (part of `make`, not of the test; ~2.5 min): `reports/paper_compare.md`,
   the DoCEIS 2012 paper's area ratio and power crossover recomputed for
   igdar__ndrc4_1 and igdar__ctree4_1 (compare only), plot `build/reports/paper_power.png`.
   Summary (tt, 3.3 V): gate area W x L 3.23 um2 (NDR C4) against 7.32 um2 (tree C4),
   ratio 2.3 (paper 8.0: 0.312 against 2.506 um2); placed 35.2 against 62.5 um2, ratio 1.8.
   Power, each loaded by one igdar__inv_1: the NDR C4 draws ~139 uW even at 1 MHz (static,
   its output holding against the NDR load), the tree C4 0.51 pJ per period (0.5 uW at
   1 MHz, 102 uW at 200 MHz); the NDR C4 stops following its inputs above 50 MHz, the tree
   C4 above 200 MHz. **No crossover where both work** (paper: above 1 GHz); the NDR cell's
   switched energy per period (0.55 pJ) is no smaller than the tree's, so the fitted lines
   do not meet at all. Reasons in the report.

Results land in `build/` (never committed); `reports/cells.md` and
`reports/compare_hvl.md` are regenerated.
