# Igdar

A SKY130 standard-cell library for 3.3 V asynchronous control, built only from
the kit's thick-oxide devices `sky130_fd_pr__nfet_g5v0d10v5` and
`sky130_fd_pr__pfet_g5v0d10v5` (L >= 0.5 um). Its aim is a family of Muller
C-elements for completion detection over dual-rail words, centred on a compact
MOS-NDR inverted C-element. This release holds the row template, the per-cell
pipeline, the basic cells, the MOS-NDR C-elements C2/C4/C6, a tracking C2, row-biased
(tracking) C4 and C6 with their bias cell, the
stacked static C-elements C2/C4, the tree-and-latch C4 after Wuu and Vrudhula, a
dual-rail latch, LEF and Liberty at three corners at 3.3 V and three at 5 V, a Monte Carlo of the NDR cells, an
OpenROAD test block on our rows, and the 8-bit dual-rail register with completion
detection built from them, full custom and placed and routed (see `reports/cells.md`,
`reports/compare_hvl.md`, `reports/ndr.md`, `reports/mc.md`, `reports/paper_compare.md`,
`reports/block.md`, `reports/datapath.md`, `reports/ci_time.md`).

## Two commands

```
make -j$(nproc)          # build the library: every cell, its checks, reports/
make -j$(nproc) test     # the same, then tally every check: "N passed, M failed", then the UNMET list
```

`.ci/run` installs what a fresh machine may lack, then runs exactly the second (48.3 min on
2 cores from a clean clone, `reports/ci_time.md`; the specification's limit, section 9, is 60). `make block` runs only the test block, `make datapath`
only the datapath (see the last two sections). `make help` lists the per-cell targets
(`make drc-igdar__inv_1`, `make lvs-igdar__inv_1`, `make sim-igdar__inv_1`, ...).

## The spec and the UNMET list

`tech/spec.tcl` holds every number and list the specification fixes, once, each entry with
the section it comes from (`-sec N`; an entry without one, or with a section outside 1-12,
stops with an error: `tests/cases/cli/spec_no_section.txt`, `spec_section_13.txt`): the supplies
(3.3 V and 5.0 V, each +/- 10 %), the Liberty and function-sim corners, the Monte Carlo
supplies, sections and sample counts (full run and CI), the "every sample holds and switches"
rule, the Liberty re-simulation tolerance (10 %), the CI limit (60 min on 2 cores), every
cell the specification names (the later release's MOBILE NMAJ3 PET and NET included), the systems
(the datapath, the single-phase pipeline), the four datapath builds and their figures, the
three planted faults and the five CI damage kinds. The Makefile (through `build/spec.mk`),
the steps, the checks and the report writers read it (`igdar::spec NAME` stops on an unknown
name); `tclsh scripts/igdar.tcl spec NAME` prints one value and its section, e.g.
`spec ci_limit_min` prints `60` and `(the specification, section 9)`. Project decisions that
serve a section (the STA clock margin, utilisations, RC corner pairs) say so in their comment.

`make test` ends with `N passed, M failed` and then the **UNMET list**, one block with its
own count:

```
846 passed, 0 failed
UNMET 103
  ...
  Monte Carlo condition | igdar__ndrc4_1 sf_mm_2v97 (reports/mc.md) | not claimed; full run 67 of 1000 samples fail (set 67) | limit: every sample holds and switches, 1000 samples (the specification, section 6)
  ...
  max transition exceeded | igdar_block pin uc4/Y (igdar__ndrc4_1), corner tt | 6.380 ns | limit: max_transition 2.500 ns (Liberty; the specification, section 9)
  ...
  requested cell not built | igdar__nmaj3p_1: MOBILE inverted-majority gate NMAJ3, ... | no cells/*/cell.tcl entry | limit: named in the specification, sections 3, 5
```

In this release (`.ci/run` on a clean clone; the Monte Carlo claims from the full run at the
specification's supplies, 2.97 / 3.30 / 3.63 V and 4.50 / 5.00 / 5.50 V): 11 Monte Carlo
conditions a cell does not claim (the baseline C4/C6's FAIL-known ones, mc 5.50 V of the
row-biased C4 and fs 2.97 V of the row-biased C6, 1 of 1000 each), 5 claimed conditions the
full run has at 500 samples only (the baseline C6), 3 cells made for 3.3 V only, 18 Liberty
delays halved outside the one re-simulated point and not caught, 24 MOS-NDR pin/corner pairs
whose Liberty transitions exceed max_transition even at the smallest load (the slowest input
slews), 14 pin/corner pairs over max transition and 24 over max capacitance in the routed
blocks (the MOS-NDR outputs), one well net where the two extractors differ by more than 15 %
(inv_4 VPB), the two MOBILE NMAJ3 cells and the single-phase pipeline not built.

Each row says what falls short, where (cell, condition, build, file), the number seen and
the limit it falls short of, citing the section of the specification its spec entry names.
A row is not a failed check: the checks pass or fail on what this release claims, and the
list shows everything the specification asks that is not
built, met or measured yet. Rows come from two places: the steps write them into their result
files (`igdar::result ... unmet`, `igdar::row`: Monte Carlo conditions a cell does not claim,
with the full run's count from `reports/mc.md`; damage noted as not caught; pins over the
Liberty's max transition or max capacitance in the routed blocks; datapath supplies not
claimed), and `tests/unmet.tcl` compares the spec with the registry, this run's results and
the committed reports (requested cells and systems not built, cells not made for a supply,
Monte Carlo supplies off the specification's +/- 10 %, faults or damage kinds not run, datapath
figures not measured in this run, the CI time last measured in `reports/ci_time.md`). The
list is empty only when everything is built and met; `make release` refuses, naming the
rows, while it holds one (or while a check fails).

## Gates and their cases (`tests/gates.tcl`)

Every check that gives a verdict against a limit is a gate, and every gate is a row of
`tests/gates.tcl`: its limit, the result files it judges, and its labels (each side of a
two-sided limit, each kind of input it judges). For every label a planted case just inside
the limit must PASS and one just past it must FAIL ("just": one 5 nm grid step for geometry,
about 5 % of an analogue limit, one count for counts), judged by the gate's own code: a
`-run` case runs the real step or its verdict procedure on a copy, a synthetic input or an
injected number (`build/results/gatecase-GATE-CASE.result`), a `-result` case is a damage,
fault, synth or command case whose result says it got that verdict. `make test` fails
("FAIL gate table") when a result of the run is judged by no gate, a label lacks either
case, or a case did not get its verdict (`tclsh tests/gatecheck.tcl table` checks the table
alone). Cases that need a cell's sources changed use case mode: `IGDAR_CASE=tests/cases/gates/X`
lays that folder over the cell's family folder and builds under `build/gatecases/X`.

## Prerequisites

On PATH: `magic` (8.3), `netgen`, `klayout`, `xschem`, `ngspice` (45), `iverilog`/`vvp`,
`tclsh` 8.6, GNU make, `setarch`, `python3` with KLayout's `klayout.db` module (also in
`PYTHON_EXE` where set); for the blocks `yosys`, `openroad`, `sta`. `PDK_ROOT` must point at an
open_pdks install holding `sky130A` (its `libs.tech` magic, netgen, klayout, xschem,
`combined/sky130.lib.spice` and the OpenRCX rules `openlane/rules.openrcx.sky130A.{min,nom,max}.calibre`,
and sky130_fd_sc_hd's technology LEF; `tests/cases/cli/no_kit_files.txt`); `PDK`, where set, must be
`sky130A` (another kit name stops the build: `tests/cases/cli/nokit.txt`). The first make step
(`tclsh scripts/igdar.tcl check-env`) checks all of these and stops with a message naming what
is missing. `.ci/run` installs the Debian packages and the Python module a fresh machine may
lack (tcl, make, util-linux, python3, `pip install klayout`) before the test command. The hvl comparison reads `tests/fixtures/sky130_fd_sc_hvl_anchor.csv`, a verbatim
copy of the team's shared anchor file (the kit's hvl library is not installed here); it
pairs corners by process and temperature, so our slow corner at 2.97 V is compared with
hvl's published `ss_100C_3v00` at 3.00 V, as `reports/compare_hvl.md` says.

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
| igdar__ndrct2_1 | the same function as ndrc2, tracking variant: NDR peak mirrored from a replica of an input |
| igdar__ndrcb4_1, igdar__ndrcb6_1 | the same function as ndrc4/ndrc6, row-biased tracking variant: NDR peak = a limiter mirrored from the row's bias cell (input pin **NB**) |
| igdar__ndrbias_1 | bias for the row-biased C-elements: output **NB** (an analogue voltage, ~1.3-1.5 V), one per row; no logic function |
| igdar__cstk2_1, igdar__cstk4_1 | stacked static Muller C-element, **Y not inverted**: Y = 1 when all inputs are 1, 0 when all are 0, else Y holds; **weak keeper** |
| igdar__ctree4_1 | tree-and-latch Muller C-element (Wuu and Vrudhula 1993), 4 inputs, **Y not inverted**, ratio-free latch (no keeper) |
| igdar__drlatch_1 | dual-rail latch (one bit slice): QT = DT, QF = DF while EN = 1; QT, QF hold while EN = 0 |

### The MOS-NDR C-elements (`cells/ndrc/`)
N input PMOS (0.42/1.0) in parallel from VPWR to Y against an NDR load from Y to
VGND: the inner NMOS `MNDR` (Y to VGND, gate `NDRG`), the inverter `MPINV`/`MNINV`
(0.42/0.5) from Y to `NDRG`, and the valley PMOS `MPVAL` (0.42/0.5, source Y, gate
and drain VGND) whose current lets Y fall back when every input turns off.
`MNDR` is 0.42/1.25 (C2), 2 x 0.42/1.13 (C4), 2 x 0.42/0.65 (C6): each finger stays
drawable at half width. The paper's valley device sits in its own n-well tied to Y;
on this row it cannot: a second HV n-well must stay 2.0 um (nwell.8) from the row's
n-well band, more than the 1.72 um below it. `MPVAL`'s body is therefore the row
n-well (VPB); at L = 0.5 it still gives ~1 uA at the valley (measured, schematic
level, tt 3.3 V) and keeps Y at ~2.3 V with one input on. The output swing is
reduced (low ~0.5-0.7 V with N-1 inputs on, high ~2.3 V with one on), so the sim
states a 35 % level limit and checks that an `igdar__inv_1` behind Y restores full
rail (10 %). Reset is set by the valley current: the Liberty of these cells uses a
smaller load range (to 20 fF) and a 40 ns edge window.

### The tracking variant `igdar__ndrct2_1` (`cells/ndrc/ndrct.tcl`)
The baseline's peak current is set by MNDR in triode while the inputs are saturated
PMOS, so Ip/I1 moves with the N/P skew and the supply (C4: 3.13-3.87 over 5 corners
x 2.97/3.30/3.63 V against a window of 3-4). The tracking variant copies an input instead:
`MPREF` (an input PMOS, 0.42/1.0, gate on VGND) feeds the diode `MNB` (2 x 0.42/0.5);
the limiter `MNLIM` (2N-1 units 0.42/0.5, gate NB) sits in series with the inner
NMOS switch `MNDR` (2 x 0.42/0.5, gate NDRG), so Ip ~ (N - 1/2) I1 whatever the
corner. `MPINV` is wider (1.2/0.5) so the inverter trips after the limiter saturates.
`ndrct.tcl` draws any even N with an odd limiter count (li1 routing plus one met1
strip for the limiter node).

Measured on the extracted cells (reports/ndr.md: 5 corners x 3 supplies, no mismatch;
reports/mc.md: 1000 samples per condition, kit process + mismatch):

| cell | area um2 | worst g_lo / g_hi, corners | failing corner conditions | t_set / t_reset ns | I(L2) / I(H1) uA | pJ / handshake | Monte Carlo |
|---|---|---|---|---|---|---|---|
| igdar__ndrc2_1 (baseline) | 25.40 | +30.1 % / +12.8 % | 2 of 15 (sf: reset > 100 ns) | 1.0 / 3.5 | 34 / 24 | 9.4 | 0 failures in 22 x 1000 (3.3 and 5 V) |
| igdar__ndrct2_1 (tracking) | 33.21 | +28.4 % / +16.6 % | 0 of 15 | 1.2 / 1.3 | 65 / 58 | 25.3 | 0 failures in 11 x 1000 |
| igdar__ndrc4_1 (baseline) | 35.16 | +4.7 % / +2.9 % | 2 of 15 (sf: reset > 100 ns) | 0.9 / 4.2 | 98 / 24 | 34.5 | 0 failures at tt 2.97/3.30/3.63 V; 67/1000 at sf 2.97 V (set), 2 and 5/1000 at ff and fs 3.63 V (hold) |
| tracking C4 (withdrawn) | 44.93 | +8.4 % / +4.0 % | 0 of 15 | 0.9 / 1.1 | 130 / 58 | 62.8 | 65-573 of 1000 failed in each of the 9 conditions run (the fs_mm deck did not finish); measured at 3.0/3.3/3.6 V before it was withdrawn |

(tt 3.3 V for delay, currents and energy; energy per handshake at one input event per
30 ns, static current included.) The tracking C2 is the better C2 at every corner (fast
reset at sf: its valley current stays above 0.3 uA where the baseline's falls to 2 nA)
for 8 more um2 and the replica's constant ~I1 (~25-35 uA).

**The in-cell tracking C4 was built, checked and withdrawn from the library.** It passed DRC,
LVS, both extracted sims and all 15 corner x supply conditions (Ip/I1 3.21-3.72), but under
the kit's mismatch it failed 19 % of the samples at tt 3.3 V and 13-57 % elsewhere. Two
reasons, both measured: (1) the in-cell mirror (one replica, a 2-unit diode, 7 limiter units
of 0.42/0.5 at low overdrive) multiplies threshold mismatch (g_lo / g_set sigmas 3.4 / 4.5 %
against the baseline's 1.8 / 2.3 %); (2) it tripped late, so holding low with 3 of 4 inputs
on sat on the limiter's knee at ~35-40 % of VDD, where the inverter behind Y no longer reads
it within 10 % of its rail. (Drawing: `ndrct igdar__ndrct4_1 {A B C D} 1.0 0.5 0.9 0.5 1.2 7`.)
The row-biased cells below answer both.

### The row-biased variants `igdar__ndrcb4_1`, `igdar__ndrcb6_1` and `igdar__ndrbias_1` (`cells/ndrcb/`)
The team's second schematic study (shared/notes/ndr_feasibility.md) found that a bias shared
by a row tracks where a per-cell mirror cannot. `tools/ndrb_study.py` (schematic level, 5
corners x 3.0/3.3/3.6 V and 100 mismatch samples per corner and supply) chose the sizes:
- **`igdar__ndrbias_1`** (one per row, 23.44 um2): four replicas of an input PMOS
  (0.42/2.0, gate VGND) into a diode `MNB` of four units 0.84/1.0. Output **NB**.
- **the cell**: inputs 0.42/2.0; the inner NMOS switch `MNDR` (C4 one 0.42/0.5 finger, C6
  two) in series with the limiter `MNLIM`, N_lim units 0.84/1.0 (C4 4, C6 6) gated by NB, so
  one unit carries one input current; the inverter `MPINV`/`MNINV` 0.42/0.5 from Y to NDRG;
  the valley device `MNVAL`, a diode-connected NMOS 0.42/3.0 from Y to VGND.
- **Why these choices** (schematic study numbers for the C4, extracted ones marked): the
  inverter trips early (extracted Vp 0.95-1.34 V), before the limiter is fully saturated, so
  Ip = 0.84-0.91 x N_lim x I1 (extracted). A late trip (MNINV 0.42/1.0, MPINV 1.2/0.5) let
  the limiter's channel-length modulation and the replica/input drain voltages add a supply
  and N/P trend back: Ip/I1 3.45-3.92 against 3.44-3.60 with the early trip (inputs 0.42/1.0
  in that comparison). Inputs at L 2.0
  halve I1, so the limiter needs half the units for the same overdrive (held low at <= 0.27
  VDD, extracted C4 and C6, 15 conditions), and the static current and the input mismatch
  halve too. `MNVAL` replaces the baseline's `MPVAL` (PMOS, body at VPB): an NMOS square law
  from ~0.7 V gives 1.3-4.4 uA at the valley at every corner and supply (extracted; MPVAL:
  1.5-3.4 nA at sf 2.97 V, a 721 ns reset in the C4) while the held-high level stays >= 0.64
  VDD (extracted).
- **NB is a pin**: LEF pin on a li1 track like any input; Liberty `direction : input` with
  its capacitance and no arcs (the bias cell: `pin (NB)` output, no function, `dont_use`);
  the Verilog models leave it unread; `cell.tcl` says `-bias {NB igdar__ndrbias_1 NB}` and
  every bench (function sims, Liberty, Monte Carlo, `make ndr`) instantiates the extracted
  bias cell for it, powered from VDD but not through the cell's ammeter (the bias current
  is the row's, not the cell's). In the Monte Carlo each sample has its own bias cell (its
  own mismatch draw). In a placed block the flow puts one bias cell in every row holding a
  row-biased cell and wires NB per row (`flow/pnr.tcl` `bias_rows`); the gate `bias_per_row`
  (`flow/bias_rows.tcl`) checks every placed block and the datapath columns.
- **The bias cell's check** (kind `bias`, a stated DC test at tt and ss): one unit NMOS
  (0.84/1.0) on NB with its drain at 1.0 V must carry the current of one input PMOS (0.42/2.0,
  gate low, drain at 1.0 V) within 10 %, and NB must lie between 0.8 and 2.2 V. Measured:
  tt 1.416 V, 15.74 / 16.60 uA = 0.948; ss 100 C 2.97 V 1.320 V, 9.21 / 9.65 uA = 0.954.

Measured on the extracted cells (reports/ndr.md, reports/mc.md):

| cell | area um2 | Ip/I1 over 15 conditions (window) | worst g_lo / g_hi, corners | failing corner conditions | t_set / t_reset ns | I(L2) / I(H1) uA | pJ / handshake | Monte Carlo (1000 samples per condition) |
|---|---|---|---|---|---|---|---|---|
| igdar__ndrc4_1 (baseline) | 35.16 | 3.13-3.87 (3-4) | +4.7 % / +2.9 % | 2 of 15 (sf: reset > 100 ns) | 0.9 / 4.2 | 98 / 24 | 34.5 | 0 failures in 8 of 11 conditions; 67 of 1000 at sf 2.97 V, 2 at ff and 5 at fs 3.63 V |
| igdar__ndrcb4_1 (row-biased) | 44.93 | 3.37-3.56 (3-4) | +11.7 % / +11.8 % | 0 of 15 | 1.6 / 3.1 | 50 / 14 | 18.0 | **0 failures in all 11 conditions** (worst 4.7 sigma) |
| igdar__ndrc6_1 (baseline) | 44.93 | 4.78-6.28 (5-6) | -2.8 % / -5.8 % | 5 of 15 | 0.9 / 3.6 | 163 / 23 | 73.7 | fails 6 of 11 conditions (84-500 of 500) |
| igdar__ndrcb6_1 (row-biased) | 58.61 | 5.32-5.48 (5-6) | +6.9 % / +8.7 % | 0 of 15 | 1.8 / 3.6 | 83 / 14 | 38.2 | 0 failures in 10 of 11; 1 of 1000 at fs 2.97 V (worst 3.6 sigma) |

(tt 3.3 V for delay, currents and energy, one `igdar__inv_1` on Y; the bias cell's current,
4 x I1 = ~66 uA per row at tt 3.3 V, is not in the cells' columns.) The price: +28 % (C4)
and +30 % (C6) area plus one 23.44 um2 bias cell and ~66 uA per row, and a set delay 1.6-1.8
ns instead of 0.9 (half the input current); the energy per handshake halves.
**No row-biased C2**: the tracking C2 `igdar__ndrct2_1` already holds everywhere, and with
two limiter units the study put Ip/I1 at 1.88-1.95, too near the set edge of its window 1-2.
The planted half-width fault of the specification (section 7) stays on the baseline C4 (the paper's cell). In
the row-biased C4 the device that sets the peak is the limiter; its half (2 units) is drawable
and a second planted fault (`halfwidthb`) draws it, which the Monte Carlo check must catch.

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
After Wuu and Vrudhula (1993) as "Compact and Power Efficient MOS-NDR Muller C-Elements",
section 4, describes it (the 1993 paper itself is not among the reference documents): a NAND tree (NAND2(A,B), NAND2(C,D), then NOR2) gives S = 1 when all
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

## Extraction
Every figure is after extraction. The layout step has Magic write each cell's C-only
netlist (`<cell>_cap.spice`: ground and coupling capacitances) and its R+C netlist, whose
capacitors are rebuilt from the C-only one over extresist's resistor networks, in equal
shares over each network's nodes (extresist's per-node areas change in their 6th digit with
the build's path, which flipped Liberty values between clean clones) (`pexcheck`: per net and per pair within 3 %; extresist alone counted the couplings of
port nets twice and dropped those of internal nets: inv_1's Y 0.61 against 0.38 fF).
A second tool checks the extraction: the `kpex` step runs KLayout-PEX 0.6.12's analytical
2.5D engine (`build/kpex-venv`, installed by `.ci/run`) on each cell's GDS and compares
every net's total capacitance over 0.1 fF with Magic's, within 15 %. The tools' known
conventions are aligned in one place (`scripts/kpex.tcl kpex_conventions`): KLayout-PEX's
same-layer sidewall coupling x2, its poly sidewall along gate edges dropped, and Magic's
nwell area capacitance (120 aF/um2) taken out. On the 27 cells, signal and rail nets agree
within 0.97-1.08 and cell outputs within 1.00-1.03; the well nets (VPB) differ most,
0.84-1.13, from the tools' fringe models to the nwell; igdar__inv_4's VPB (-15.7 %) is a
row of the UNMET list. With the corrected netlists the R+C decks run ~30 % longer (three
times the capacitors); tt delays moved by -3.6 % (MOS-NDR C2/C4/C6) to +5.2 % (ctree4),
the decaps lost ~10 % (decap_4 8.8 -> 7.9 fF). The Monte Carlo margins did not move: they
are DC gap margins, and the CI's 92 claimed conditions print the same minima as before.

## Views
- LEF: Magic `lef write` per cell (pins from the port labels on li1, OBS for the rest),
  plus `lef/igdar_site.lef` from the rule table. Committed under `lef/`.
- Liberty: `lib/igdar__tt_025C_3v30.lib`, `igdar__ss_100C_2v97.lib`,
  `igdar__ff_n40C_3v63.lib`, and at 5 V (next section) `igdar__tt_025C_5v00.lib`,
  `igdar__ss_100C_4v50.lib`, `igdar__ff_n40C_5v50.lib`. **Corner names** follow the kit's
  pattern (process, temperature, VDD: `ss_100C_2v97` = ss models, 100 C, 2.97 V), but the
  VDD is the specification's: tt at the nominal supply, ss at its low and ff at its high end
  (3.3 V +/- 10 %: 2.97 / 3.63 V; 5.0 V +/- 10 %: 4.50 / 5.50 V), all computed in
  `tech/spec.tcl` from the supply and its tolerance. The kit's own 3.3 V libraries (hvl) sit
  at 3.00 / 3.60 V (`ss_100C_3v00`, `ff_n40C_3v60`): same process and temperature, our VDD
  1 % further out. NLDM 5 slews x 5 loads (delay, transition, internal
  energy), leakage per input state, pin capacitances, function strings; the C-elements
  carry a `statetable`, the dual-rail latch two `latch` groups with setup/hold tables.
- **Thresholds**: delays at 50 %; transitions between **40 % and 55 %** of VDD, measured on
  the real output edge, and input ramps linear over the same thresholds. The MOS-NDR
  outputs start their edges from held levels (H1, one input on: >= 0.614 VDD; L2, N-1 on:
  <= 0.285 VDD at the six corners), so one pair inside them serves all six files; the
  characterisation fails when an edge misses a threshold or starts within 5 % of VDD of
  it (`judge_held`). C-element arcs are timed from a settled state (the other inputs
  15 ns before for MOS-NDR, 3 ns for stacked/tree; Y checked flat to 0.2 % of VDD);
  inputs arriving together give delays up to 29 % larger (ndrcb4 cell_fall, tt), which no
  Liberty view states yet. The time step resolves 15 ps edges (inv_2 at 1 fF had been
  tabled at 1.9x its transition). Pin capacitances are the worst over every state of the
  other inputs (nand2 A: 4.74 fF with B high, 3.32 fF with B low), with
  `rise/fall_capacitance_range`. Latch setup/hold: 2 x 2 tables over data and enable slew.
  Every output pin has `max_transition` 2.5 ns and a `max_capacitance` its tables honour;
  the MOS-NDR C-elements but ndrct2 exceed 2.5 ns at the slowest input slew even at 1 fF
  (UNMET rows). Function strings are checked against the Verilog models in every
  characterisation step. Against the previous release (tt, median new/old): transitions
  0.47-0.73 (ordinary cells; the index now means the 40-55 % time), delays 0.96-1.46, pin
  capacitances 1.00-1.27, MOS-NDR fall energy ~0.05x (the old window held the other
  inputs' edges and the static current).
- The characteriser is our own Tcl driving ngspice (`char/liberty.tcl`): it reads
  the Magic R+C netlists directly, writes decks per cell and corner (one per arc for
  cells of four or more arcs, one for capacitance and leakage), and its stimulus for
  state-holding cells is a few lines of Tcl. The registry characterisers we could use
  (charlib, librecell's lctime) either want their own netlist and cell descriptions or do
  not handle a reduced-swing, valley-current state element.
- **An independent Liberty check** (`tests/libverify.tcl`, `make libverify`; not yet in
  `make test`): a reader and benches of its own (none of the characteriser's code) re-measure
  every timing group at three points per table (tt 3.3 V; one arc per timing type at the
  other corners), every input capacitance in every state, setup/hold at the slew corners,
  the function/statetable/latch groups and max_transition, from settled states and at the
  file's own thresholds (delays 10 %, transitions 15 %). On this release it passes 117 of the
  153 cell-corners; the 36 others: MOS-NDR fall transitions above max_transition at the
  slowest input slews (every MOS-NDR C-element), the latch's setup/hold (tabled on a 0.25 ns
  grid from trials that move both rails, against one rail at a time), igdar__cstk4_1's B
  fall capacitance (x1.19). It joins `make test` when the characteriser passes it.
- **Models**: every deck at a process corner loads the kit's section with its FET file cut
  to the two g5v0d10v5 devices (`igdar::models`, `build/models/`): ~0.2 s of CPU a load
  instead of 4-7 s. The Monte Carlo sections load whole (their random draws follow every
  parameter of the kit). `models-check` runs one deck both ways at tt/ss/ff: identical.
- `make views` regenerates everything into `build/views/`; the test fails when a
  committed file differs; `make views-update` copies the new views in.
  `build/reports/char_benchmark.md` records the characterisation time per cell deck.

## 5 V operation (the specification, section 5)
The g5v0d10v5 devices are rated for 5 V, so every cell is also built for 5.0 V +/- 10 %:
corners `tt_025C_5v00`, `ss_100C_4v50`, `ff_n40C_5v50` (named as the kit names its own;
5.0 V +/- 10 % from `tech/spec.tcl`).
A cell states the supplies it is made for in its `cell.tcl` (`-supply {3v3 5v0}`, the
default both); `make test` runs its function check at the typical and slow corner of each
(tt/ss 3.3 V and tt 5.0 V / ss 4.5 V), and the Liberty of a corner holds the cells made
for its supply. OpenSTA times `tests/cases/sta_chain_5v0.v` with each 5 V Liberty.

**Which cells work at 5 V** (extracted R+C netlists; the function check at tt 5.0 V and
ss 4.5 V, and `reports/ndr_5v0.md`: the MOS-NDR cells at tt/ss/ff/sf/fs x 4.5/5.0/5.5 V):
- every logic, tie, decap, tap and fill cell, the stacked and tree C-elements, the
  dual-rail latch, the bias cell (its mirror within 10 %: 0.912 at tt 5.0 V, 0.918 at ss
  4.5 V) and the MOS-NDR C2 (all 15 conditions, worst gap margins +20 % / +44 %);
- the row-biased C4 and C6: all 15 conditions (Ip/I1 3.08-3.43 and 5.19-5.45; worst gap
  margins +3.9 % / +16.1 % and +5.4 % / +8.8 %, the thinnest at ff 5.5 V), the inverter
  behind Y at its rail, but the held-high level with one input on falls to ~0.64 VDD (36 %
  from the rail at tt 5.0 V), so their stated swing at 5 V is 40 % (`-tol5 0.40`; 35 % at
  3.3 V);
- **not** (`-supply 3v3`, left out of the 5 V Liberty): the baseline MOS-NDR C4 and C6, which
  lose the held-low state at every 5 V condition but two (C4 gap margin down to -10 %, C6 to
  -24 %: Ip/I1 2.73-3.02 and 3.96-4.57, below their windows), and the tracking C2, which
  cannot set at fs 5.0 / 5.5 V and ff 5.5 V (gap set margin -0.1 .. -4.1 %) although tt 5.0 V
  and ss 4.5 V pass.
`make ndr` writes both reports (`reports/ndr.md`, `reports/ndr_5v0.md`, the latter without
the L study). Monte Carlo at 4.50 / 5.00 / 5.50 V (kit process + mismatch, and mismatch at
the four skewed corners at 4.50 and 5.50 V, 1000 samples each, reports/mc.md): the C2 and the
row-biased C6 pass all 11 conditions, the row-biased C4 all but mc 5.50 V, where it loses 1 of
1000 (see the claims below). Not done for 5 V: a comparison with the kit's hvl library (the
anchor file holds 3.3 V corners only).

## What `make test` checks, per cell

1. xschem netlist (LVS reference, written from the schematic, never from layout);
2. Magic draws the cell, writes GDS, an LVS netlist, a C-only netlist and the R+C
   netlist every bench simulates: extresist's devices and resistor networks with the
   C-only netlist's capacitors, each once, spread over the networks' nodes
   (`igdar::pex_recount` says how; extresist alone wrote every coupling of a port net
   twice and dropped the substrate C and couplings of internal nets). pexcheck: each
   net's capacitance (to substrate plus every coupling) and each coupling pair of the
   R+C netlist, subnodes merged, within 3 % of the C-only netlist wherever over 0.1 fF,
   and inv_1's Y within 3 % of its known 0.380 fF (0.095 fF of it to A);
3. DRC: the cell between two TAP cells, Magic `drc(full)` and the kit's
   `sky130A_mr.drc` with feol, beol and offgrid; both must report 0;
4. netgen LVS against the xschem netlist: "Circuits match uniquely" and no property
   errors, W and L within the kit setup's 1 % (a device one 5 nm step wider fails at
   W 0.42, passes at W 0.75); cells with no devices: no devices in the layout and equal
   port sets;
5. ngspice on the extracted R+C netlist at tt_025C_3v30 and ss_100C_2v97 (models
   loaded once per corner for all cells), every input vector compared with the
   Verilog model; every output within 10 % of VDD of its rail after each 10 ns step,
   10 fF load. Tie cells: level within 5 % of VDD with 10 uA pulled against it.
   Decaps: capacitance from a 1 MHz AC probe, must exceed 1 fF. Bias cells: the stated
   DC test above (mirror within 10 %, NB within 0.8-2.2 V). A cell with `-bias` is
   simulated with its extracted bias cell on that pin;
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
   undamaged control copy passes: a li1 (and poly) spacing cut one 5 nm grid step below
   its rule (Magic and KLayout both fail, each naming the rule; the same cut stopped at
   the rule passes both), the only contacts of a node erased (LVS), two inputs swapped or an
   inner node cut (LVS and, where it changes function, the extracted-netlist sim), every
   LEF pin moved off its shape, by whole tracks and by 5 nm (lefcheck; moved by 0 nm it
   passes), a Liberty delay halved or set 10.5 % above or below its re-simulated value
   (re-simulation; 9.5 % off must pass, like the control). A
   KLayout XOR of diff/poly/met1 finds no Igdar cell equal to any of ~4000 kit cells, and
   finds a kit cell copied into the set (self-test). `make damage` runs only these
   (the specification's planted faults, section 7, are item 12).
10. `make ndr` (not part of the test): `reports/ndr.md`, the MOS-NDR load I-V at
   tt/ss/ff/sf/fs x 2.97/3.30/3.63 V, output levels, static currents and hold-window margins
   of every MOS-NDR cell (baseline, tracking, row-biased) from the extracted cells, PNG
   plots in `build/reports/`.
11. Monte Carlo (`mk/mc.mk`, `char/mc.tcl`): every `-seq ndr` cell at each condition it
   claims, `MC_CI_N` = 20 samples each; PASS only when every sample switches and holds (see
   the section below). `make mc` (not part of the test) is the full run, `reports/mc.md`.
12. planted faults (`mk/faults.mk`, `tests/faults/`, described in `tests/cases/faults/`): C4
   with its inner NMOS gate cut (LVS and the function check must fail), C4 with the inner NMOS
   at half width (the Monte Carlo check must fail), the dual-rail latch with DT and EN (and,
   second case, DF and EN) swapped (the function check must fail), each beside an undamaged
   copy that passes; and the row-biased C4 with its limiter at half width (`halfwidthb`, the
   Monte Carlo check must fail).

13. `make paper` (part of `make`, not of the test; ~2.5 min): `reports/paper_compare.md`,
   the area ratio and power crossover of "Compact and Power Efficient MOS-NDR Muller
   C-Elements", section 4, recomputed for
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

## Monte Carlo and planted faults (`make mc`; the specification, sections 6 and 7)

**What the kit provides for g5v0d10v5** (read from `combined/`, measured in `reports/mc.md`):
mismatch (`*_mm` sections, `MC_MM_SWITCH=1`) is a per-instance Vth shift only, 8.2 mV/sqrt(WL)
(NMOS) and 12 mV/sqrt(WL) (PMOS, "estimated" in the kit). The process section `mc`
(`MC_PR_SWITCH=1`) varies only the global CDs (`sw_polycd`, `sw_activecd`) and junction
capacitance for these devices: its per-device Vth spreads exist only as comments. Id then varies
by ~1.8 % (NMOS) / 1.6 % (PMOS) sigma, a small part of the -13..+14 % corner box. The `mc`
section has no mismatch: the process + mismatch conditions load it and set
`.param MC_MM_SWITCH=1` after it.

**Conditions** (`char/mc.tcl`, supplies from `tech/spec.tcl`: 3.3 V +/- 10 %, the
specification, section 6): `mc_2v97`, `mc_3v30`, `mc_3v63` (process + mismatch), and
`ss_mm`, `ff_mm`, `sf_mm`, `fs_mm` at `2v97` and `3v63` (mismatch at the corner), 25 C; for
cells made for 5 V (`-supply`) the same at 4.50 / 5.00 / 5.50 V (`mc_4v50` .. `fs_mm_5v50`,
their own decks; the V(Y) grid's fine segment runs to 3.0 V there, as the valley moves up).
A cell is held to the conditions of its supplies only. The V(Y) grid: 0.025 V steps up to the
fine segment's end, then equal steps of at most 0.1 V ending on VDD (2.97 V: 10 x 0.097 V),
their size a source the deck alters with VDD.

**Method.** Magic R+C netlists with one extracted igdar__inv_1 on Y. One ngspice deck per cell
and model section, the models loaded once. It holds 20 instances, each with its own 0 V ammeter
on Y, forced by one swept source. `setseed S; mc_source` draws the next 20 (new process draw, new
mismatch). The supplies of a section are set by `alter` in the same deck. Per sample and input
pattern the DC stable states are found. Turning one more input on only adds current into Y (checked
on every simulated pair), so k = 0, 1, N-1 and N bound all patterns. The first chunk of each full-run
deck sweeps all 2^N patterns.

A sample fails if any of these holds:
- with no input on, Y has a high state (reset);
- with all inputs on, Y has a low state (set);
- a partial pattern (k of N inputs changed, from either state) lacks its low or high state;
- the inverter on Y misreads a state (10 % of VDD).

Margins are `reports/ndr.md`'s gap margins against the sample's own NDR peak (g_lo hold-low,
g_set set) and valley (g_hh hold-high, Iv reset). The report gives min/mean/sigma, mean/sigma,
yield with its 95 % lower bound, and histograms (`build/reports/mc_*.png`). Seeds depend on the
model section, so the CI samples are the full run's first 20.

**Claims** (`-claim` in `cells/ndrc/cell.tcl`; a `-seq ndr` cell without one claims every
condition, so a new variant such as a tracking NDR cell drops in and is held to all):
- igdar__ndrc2_1: every condition, 2.97-3.63 V and 4.50-5.50 V (22), 0 failures in 1000
  samples each; worst g_set 5.6 sigma at mc 2.97 V; at 5 V worst 10.1 sigma (g_lo at mc 5.50 V).
- igdar__ndrc4_1: **every sample at tt process and 2.97, 3.30 and 3.63 V (the specification,
  section 6)**, and ss at both supplies, ff and fs at 2.97 V, sf at 3.63 V. Worst claimed margin:
  3.7 sigma, g_set at mc 2.97 V (8.6 % +/- 2.3 %) and g_lo at mc 3.63 V (7.0 % +/- 1.9 %). Not
  claimed: sf 2.97 V (67 of 1000 fail to set), ff and fs 3.63 V (2 and 5 of 1000 fail to hold
  low). At the former 3.0 / 3.6 V these were 22, 1 and 1 of 1000 and the worst claimed margin
  3.9 sigma: 1 % of supply further out costs 0.4-0.6 % of Ip of margin on each side. MNDR was 0.42/1.1 until
  the L 1.13 release: then mc 3.0 V failed 2 of 1000 (set margin 6.7 % +/- 2.3 %, 2.9 sigma)
  while the hold-low margin at 3.6 V had sigmas to spare. L 1.13 lowers Ip by ~2.5 % and balances
  the two (1000 samples each, measured); the cost is the fast-N high-supply corners (g_lo at
  ff / fs 3.63 V now 4.0 % / 3.2 % +/- 1.2 %). L 1.125 was tried first: its gate edge falls on a
  half grid and Magic flags licon.11. The window is simply narrower than the corners' spread.
- igdar__ndrc6_1: mc_3v30, ss_mm_3v63, ff_mm_2v97, sf_mm_3v63, fs_mm_2v97 (500 samples each).
  It fails at 2.97 V and 3.63 V under process + mismatch (163 and 84 of 500) and at four corner
  extremes, as `reports/ndr.md` predicted for its 1/11 window.
- igdar__ndrcb4_1 (row-biased): **every 2.97-3.63 V condition**, 0 failures in 1000 samples
  each; worst 4.7 sigma (g_set at mc 2.97 V, 13.2 % +/- 2.8 %), every other condition >= 5.0
  sigma; at 5 V mc 4.50 and 5.00 V (0 of 1000, 5.0 / 4.0 sigma) and the corner mismatch at
  4.50 / 5.50 V (0 of 1000 each, worst 3.2 sigma: g_lo at ff 5.50 V, 2.6 % +/- 0.8 %), but not
  mc 5.50 V: 1 of 1000 loses its held-low state (g_lo 5.6 % +/- 1.9 %): at 5 V its Ip/I1 falls
  to 3.08-3.43, toward the hold-low edge of its window.
- igdar__ndrcb6_1 (row-biased): every condition but fs_mm_2v97, 0 failures in 1000 each;
  at fs_mm_2v97 1 of 1000 loses its held-low state (g_lo -0.3 %). Its margins sit 3.6-3.7
  sigma from 0 at mc 2.97 V (g_lo 7.8 % +/- 2.2 %, g_set 9.7 % +/- 2.6 %) and fs 2.97 V
  (g_lo 6.3 % +/- 1.7 %): the window (+/- 1/11 of Ip) is only ~4 mismatch sigmas wide on
  each side, and moving Ip would trade fs 2.97 V's hold-low for mc 2.97 V's set. At 5 V: all
  11 conditions, 0 failures in 1000 each (mc 4.1-4.2 sigma, corner mismatch >= 6.7 sigma).

The conditions not claimed are reported as FAIL-known with their numbers. Nothing is loosened:
a claimed condition with one failing sample fails `make test`.

**CI** (`make test`, `mk/mc.mk`): `MC_CI_N` = 20 samples per claimed condition and cell, all
patterns k = 0, 1, N-1, N (no all-2^N chunk), 45 decks. `build/results/mc-<cell>.result` PASSes
only when every sample of every claimed condition switches and holds. **Full run** (`make mc`,
not in `make all`): `MC_N` = 1000 samples (C6: `MC_N_igdar__ndrc6_1` = 500), 99 conditions in
45 decks, 804 condition-minutes of ngspice (the row-biased C6's decks took 40-60 min each on a
shared machine). A deck's chunks
run in parts of at most 10 per ngspice process (ngspice grows ~75 MB per chunk; whole
50-chunk decks of the row-biased cells were OOM-killed under `make -j7 mc` on 24 GB); the
samples do not depend on the split. This release's run (`make -j4 mc`, one pass at the
spec's supplies) took 227 min. It writes `reports/mc.md`.

**Planted faults** (`tests/faults/faults.tcl`, `mk/faults.mk`). Each is described in
`tests/cases/faults/<fault>.txt` and built under `build/faults/` from the real cell at test time.
Each result names the check that caught it and PASSes only if an undamaged copy, built the same
way, passes the same checks.
1. `gatecut`: C4 with MNDR's gate cut from the inverter. The li1 of net NDRG is erased between the
   inverter drains and the gate contact; the band is found on the GDS (`tests/faults/gatecut.py`)
   and erased in a copy of the .mag. Caught by LVS (netgen) and by the function check (extracted
   R+C sim against the Verilog model: the cell no longer holds low).
2. `drswap`: the dual-rail latch with data and enable labels swapped (the damage planner's label
   swap), caught by the function check. Inactive until `igdar__drlatch_1` is in the registry.
   The pins are found by name (`pins auto`) or named in the case file.
3. `halfwidth`: C4 drawn by its own layout script, copied under `build/`, with MNDR at one
   0.42 um finger instead of two. Caught by the Monte Carlo margin check at `mc_3v30` (every
   sample loses its held-low state). The undamaged copy's netlist equals the cell's.

## The OpenROAD platform and the test block (`make block`)

`make block` takes a small block from Verilog to a checked, merged GDS on our rows, in
about 50 s of CPU besides make's own start (66 s wall at -j1 on a shared machine); `make test` runs it too (`mk/block.mk` adds its
results to `EXTRA_RESULTS`) and `reports/block.md` is its generated summary.

**Platform** (`flow/platform/`), in the shape of an OpenROAD-flow-scripts platform:
- `flow/platform/config.mk`: the named part, as ORFS `export VAR := value` lines
  (`TECH_LEF`, `SC_LEF`, `LIB_FILES`, `PLACE_SITE`, `TAP_CELL_NAME`, `FILL_CELLS`,
  `TIEHI/TIELO_CELL_AND_PORT`, `MIN/MAX_ROUTING_LAYER`, `MAKE_TRACKS`, `PDN_TCL`,
  `TAPCELL_TCL`, `RCX_CORNERS` with `RCX_RULES_<rc>`, `STA_CORNERS`, `BIAS_CELLS`). Cell names
  come from the registry through `flow/registry.tcl` (tap, fill + decap, tie cells by their
  constant, row-biased cells and their bias cell), so no cell is named twice.
- `flow/platform.tcl` writes the numeric part into `build/block/platform/` from
  `tech/rules.tcl`: `make_tracks.tcl` (li1 and met1 on the template tracks: x 0.24 + 0.48 k,
  y 0.185 + 0.37 j; upper layers at whole multiples of those pitches, each the smallest
  meeting the kit's pitch), `tapcell.tcl` (the TAP at both row ends and OpenROAD's
  checkerboard at `-distance lu_dist`), `pdn.tcl` (met1 follow-pins of `rail_m1_w` on the
  cells' own rails, met2 strap pairs one `tap_pitch_max` apart, which are the power pins).
- Technology LEF: the kit's `sky130_fd_sc_hd__nom.tlef`, read where it lies; our site is
  its own LEF (`lef/igdar_site.lef`), so nothing in it had to be replaced. Parasitics:
  OpenRCX with the kit's calibre-derived rules (`libs.tech/openlane/rules.openrcx.sky130A.
  {min,nom,max}.calibre`), one SPEF per RC corner; STA times ss with max, tt with nom, ff
  with min (`STA_CORNERS`, the spec's `rc_pairs`).
- Pins are li1 pads on template track crossings; the router stays on met1-met4 and reaches
  them with an mcon (the kit's `L1M1_PR` vias), as the kit's hd flow does. No cell or
  template change was needed; the TAP's LEF class was fixed (`CORE WELLTAP`, the bare
  `WELLTAP` is not LEF and made OpenROAD discard the file).

**Why our own Tcl rather than the ORFS Makefile:** the block is clockless and ~40 cells;
ORFS would run some fifteen stages (CTS, resizer, repair, each a new process writing an
ODB) and wants more platform files (KLayout layer maps, a CDL whose LVS deck does not read
the kit cells) for checks we do with Magic, KLayout's kit deck and netgen anyway. One
`openroad` run (`flow/pnr.tcl`, ~11 s of CPU) does floorplan, tracks, taps, PDN, pins, global and
detailed placement, fillers, global and detailed routing, RC extraction and the outputs.
The variable names are ORFS's, so the platform could be handed to ORFS later (not tried).

**Block** (`tests/cases/block/igdar_block.v`, `config.mk`, `.sdc`): completion detection
over a 6-bit dual-rail word. Yosys (`flow/synth.tcl`) maps the RTL to our tt Liberty (ABC;
constants through `hilomap` to the tie cells); the C-elements and the drive strengths
synthesis would not pick are instantiated by hand. To add a cell, add one instance in the
marked section. Steps and checks (`flow/block.tcl`, one `IGDAR block-<step> igdar_block`
result each):
1. `synth`: the netlist holds registry cells only; any other cell type, Yosys's internal
   `$_...` cells included, fails the step naming each with its count (e.g. `$_SDFFE_PP0P_
   x4`: Igdar has no flip-flop or latch Yosys can map to). `make synthcases` checks this with
   the real synth step on `tests/cases/synth/counter4.v` and `latch.v`
   (`synthcase-<case>` results, part of `make test`): each passes only when synthesis fails
   naming those cells;
2. `cover`: every logic, tie and bias cell of the registry is in the synthesised and the
   routed netlist (fails naming the missing ones; a self-test removes each cell in turn);
3. `pnr`: zero detailed-route violations (TritonRoute's report), no unrouted net, and a
   measured tap check: in every row no stretch without a tap longer than
   `tap_pitch_max` - TAP width (row ends count double). OpenROAD writes the data
   (`route_drc.rpt`, `nets.status`, `taps.rows`); `flow/block.tcl` judges it. After
   placement one bias cell goes into every row holding a row-biased cell (like taps);
4. `merge`: Magic reads our cells' GDS (`build/cells/<cell>/<cell>.gds`, `gds readonly`, so
   they are copied as they are) and the routed DEF, writes `build/block/igdar_block.gds`;
   fails on a DEF read error or a placed master read from no cell GDS;
5. `drc`: that file in Magic `drc(full)` and the kit's `sky130A_mr.drc` (feol, beol,
   offgrid), both 0;
6. `lvs`: Magic extracts that file; netgen (kit setup) compares it with the routed netlist
   with power pins, whose cells are our xschem netlists; "match uniquely", no property
   errors (tap and fill cells have no devices and are left out of both sides);
7. `sta`: OpenSTA times the routed netlist at each Liberty corner with its RC corner's
   SPEF and prints the slack per corner; it fails on a negative setup slack at any corner
   against the SDC's clock, which is the spec's `sta_clock_ns` (the datapath's measured
   completion delay plus `sta_margin`, 25 %; 11.3 ns here), and on a loop OpenSTA would
   cut itself (every loop is listed; one the SDC cuts, its path under a stated
   `set_max_delay`, passes). Pins over the Liberty's max transition or max capacitance
   (the MOS-NDR outputs) are UNMET rows;
8. `damage`: a met1 bar 5 nm under the width rule (0.135 um) added to a copy of the GDS
   must be found by both DRC decks as that rule alone, the same bar 0.14 um wide in
   another copy by neither, and a copy of the DEF with one signal net's routing removed
   must fail LVS.

Every gate here has planted cases in `tests/gates.tcl` (`flow/block.tcl judge|covercase|
mergecase|stacase`, inputs in `tests/cases/gates/flow_*`). `flow/spec_compare.tcl` (gate
`spec_compare`) reads every SDC, derate, Liberty limit, utilisation, tap span, routing layer
and Liberty/RC corner pair the flows use and fails on any difference from `tech/spec.tcl`.

**Other designs** use the same rules: `mk/block.mk` defines them per design with
`$(call BLOCK_DESIGN,CONFIG.mk,STEPS)` (the design variables of CONFIG are exported to
that design's steps only; `BLOCK_DIR` is its work folder, default `build/block`), and any
other target is keyed to a design with `$(call BLOCK_KEYED,TARGET,DESIGN)`: `reports/block.md`
is always the test block's (its report line says FAIL, naming the steps, when one of them is
missing or failed). The datapath below is two such designs.

## The datapath (`make datapath`; the specification, section 4)

An 8-bit dual-rail register with completion detection (`datapath/igdar_dp.v`, written
from the specification's description, section 4): eight bit slices, each a dual-rail latch
(`igdar__drlatch_1`) and a valid OR of its two latched rails (`igdar__or2_1`), the eight
valid signals merged four at a time by two C4s, those two by a C2 whose output is `done`.

**Ports** (every build): `dt[7:0]`, `df[7:0]` true and false rails (00 = empty spacer,
10 = 1, 01 = 0), `en` (1: the register is transparent, 0: it holds), `qt[7:0]`, `qf[7:0]`
the latched rails, `done`, VPWR, VGND.

**Completion polarity: `done` is active high in both flavours** (1 once every latched bit
is valid, 0 once every latched bit is empty, else it holds).
- Flavour **N** (MOS-NDR): `igdar__ndrc4_1` x 2, `igdar__ndrc2_1`. These are *inverted*
  C-elements with a reduced swing, so each C4 output passes an `igdar__inv_1` (which
  restores polarity and full swing) before the C2, and the C2 output a last `igdar__inv_1`.
  Inside, the C4 outputs are active low (`y0`, `y1` low = group complete), the inverted
  ones (`r0`, `r1`) active high, the C2 output `yd` active low.
- Flavour **T**: `igdar__ctree4_1` x 2 (tree-and-latch) and `igdar__cstk2_1` (stacked),
  non-inverted and full swing: `r0`, `r1` and `done` active high, no inverter.

**Four-phase handshake** (return to zero; also at the top of `datapath/igdar_dp.v`):
- sender to register: the word is the request, `done` the acknowledge. (1) `en` = 1, the
  word empty, `done` = 0; (2) the sender makes every bit valid, in any order and with any
  delays; (3) `done` rises after the last bit is valid, never before; (4) the sender
  returns every bit to 00, in any order; (5) `done` falls after the last bit is empty,
  never before; back to (1).
- register to receiver: `done` = 1 is the request of the latched word `q`. While `done`
  = 1 the receiver may lower `en` to hold `q` (the sender may then return to the spacer
  at once: `q` and `done` hold); raising `en` again lets `q` follow the spacer and `done`
  falls as in (5). `en` changes only while `done` is stable.

The model `igdar_dp_model` states exactly this; `igdar_dp_n` and `igdar_dp_t` are the two
flavours' structures (latches and C-elements instantiated, the valid ORs written as
`qt | qf` for Yosys to map; it maps them to `igdar__or2_1`).

**Four builds** (`reports/datapath.md` has their numbers):
- `pnr_n`, `pnr_t`: Yosys and OpenROAD through the block flow (`datapath/config_n.mk`,
  `config_t.mk`, `igdar_dp_n.sdc`, `igdar_dp_t.sdc`): synth, pnr, merge, drc, lvs, sta as for
  the test block. The SDC makes `en` a clock (OpenSTA times latch paths only from one) and
  the rails' setup to the latches a false path (the handshake orders data and `en`), so STA
  times `en` -> latch -> OR -> C4 -> C2 -> `done`. That is the on-chip half of the
  acknowledge loop (`done` acknowledges the sender and requests the receiver, which answers
  on `en`; the loop closes outside the block), timed as a stated constraint: both clocks
  have the spec's period for the flavour (N 10.9 ns, T 4.4 ns: the measured slow-corner
  completion delay plus 25 %) and must hold at every corner. T runs at 35 % utilisation: at 50 % the
  15.4 um tree C4 did not fit between the taps OpenROAD puts every 15 um.
- `col_n`, `col_t`: the full-custom column, drawn once by `datapath/column.tcl` (Magic)
  from the plan of `datapath/route.tcl`. Rows of our cells on the template, abutted,
  odd rows flipped to share rails: rows 0-2 the completion tree at the column's end, rows
  3-10 bits 0-7 (TAP | drlatch | or2), every row starting with a TAP (the longest run to
  a TAP is 12.96 um, inside the 15 um latch-up distance) and filled to the column width
  with fill cells (N: 31 sites, 14.88 um; T: 40 sites, set by TAP | ctree4 | TAP).
  Routing is drawn over the cells, whose li1 and met1 stay theirs: an mcon on the pin's
  li1 and a vertical met1 bar to a via1; one met2 track per net and row; met3 lines for
  the nets that span rows (`en`, the eight valid signals, `r0`, `r1`); power on two met2
  straps over the TAP column with a via1 on every rail. The planner reads every size from
  `tech/rules.tcl` (new entries: via1/via2 as Magic draws them, met2/met3 widths, spacings
  and areas, the stub and track widths; no existing cell reads them) and the cells' pins
  and obstructions from their LEF; a track is taken only where every new shape keeps its
  spacing to every other shape of its layer (same net: touching or spaced), then both DRC
  decks and LVS judge the result. The ports are labels on the cells' li1 pins (`dt`, `df`,
  `qt`, `qf`, `done`), on the `en` line and on the straps.

**Checks** (`mk/datapath.mk`; each one `build/results/*.result`, all counted by `make test`):
1. `datapath-stim`: the stimulus file `tests/cases/datapath/handshakes.txt` (8 handshakes)
   proves its own claims: each C4 visits all 16 subsets of its valid inputs while the word
   arrives and again while it leaves (six orders, the fewest possible: a maximal chain
   meets one 2-subset of four), every C4 input is last at least once, each C4 completes
   first in some handshake (both partial states of the C2), every bit carries 0 and 1, the
   two capture handshakes hold both values in every bit. A self-test (every handshake given
   the first one's orders) must be refused. Then iverilog runs the model and both
   synthesised netlists on the stimulus: equal at every step; a copy of the N netlist with
   its C2 fed `r0` twice must differ (self-test).
2. block steps `synth pnr merge drc lvs sta` for `igdar_dp_n` and `igdar_dp_t`.
3. `datapath-column`, `-drc` (Magic `drc(full)` and the kit's KLayout deck with feol, beol,
   offgrid on the column's GDS, both 0), `-lvs` (netgen, kit setup: the column's GDS,
   extracted by Magic, against the **Yosys netlist of the same flavour** written as SPICE
   over our xschem cell netlists, every VPB on VPWR and VNB on VGND; never from the
   layout), `-damage` (a met1 bar 5 nm under the width rule in a copy of the GDS must fail
   both DRC decks, at the rule pass both; the
   column drawn with `qf[3]`'s met2 track left out must fail LVS).
4. `datapath-pex`: Magic extracts each of the four GDS (devices, wiring C to substrate,
   coupling C; flat; **no wiring R**: the longest route is a ~37 um met3 line) and
   `datapath/dp.tcl` wraps it with the ports, plus the C4 results (and in N the three
   MOS-NDR outputs) as probe ports, found by their pin names.
5. `datapath-sim-<corner>`: ngspice (models once per deck, `num_threads=1`, KLU) runs the
   whole stimulus on the extracted netlist; inputs ramp in 0.2 ns, 5 fF on every `q` rail,
   10 fF on `done`. Each interval between input events is checked at its end against the
   model: `done`, `q` (10 % of VDD), `r0`/`r1` (10 %), the MOS-NDR outputs (35 %, their
   stated level limit); a C4 result that switches at an arrival step is checked from the
   next step on. So `done` must not move before the last bit, and must switch within the
   60 ns window after it. Delays come from ngspice's own 50 % crossing measures (maximum
   internal step 0.1 ns: 0.05 ns gave the same delays to 0.01 ns), energy from the integral
   of the supply current per handshake, static currents from the last 5 ns of the full and
   empty rests. A self-test re-reads the same waveforms with the first word's last bit
   removed from the model: `done` must be found wrong. `make test` runs tt for all four
   builds (the specification's figures, section 4: completion delay and energy per handshake, measured in
   every run; ~1 min each); `make datapath` adds ss and ff for all four, and writes
   `reports/datapath.md`.
6. `datapath-mc-col_n`: the Monte Carlo below, its first sample at the claimed supplies
   (CI). The datapath claims a supply when every MOS-NDR cell it uses claims that
   condition in its own Monte Carlo (`-claim` in `cells/ndrc/cell.tcl`): both claim
   `mc_2v97`, `mc_3v30` and `mc_3v63`, so CI runs the sample at 2.97, 3.30 and 3.63 V.

**Monte Carlo** (`make datapath-mc`, a benchmark: hours; not part of `make test`): the
extracted N column under the kit's process + mismatch statistics, loaded as
`char/mc.tcl` does (section `mc`, `.param MC_MM_SWITCH=1`), 25 C, each sample at the spec's
2.97, 3.30 and 3.63 V over the whole stimulus (maximum step 0.3 ns; at tt this moved the reset delay
by 6 %, the pass/fail not at all). Sample k has seed 7000 + k, so CI's sample is the full
run's first. One deck per 10 samples (`setseed; mc_source` per sample). A sample passes
only if every check of item 5 passes at every supply. The report gives per supply the
failing samples, the yield's 95 % lower bound, the longest set/reset delays and the worst
hold levels (the restored nodes and the MOS-NDR outputs). Its verdict is written beside
the run (`build/datapath/mc/full/verdict.txt`), not into `build/results`.
The C4's set margin at the low supply is the datapath's weakest point (2.97 V: 3.7 sigma in
the cell's Monte Carlo, 0 of 1000 failing; at 3.0 V with MNDR L 1.1 it was 2 of 1000, and
the datapath's full run lost sample 15 to it). Rates of ~0.1 % are more than 120 samples can
resolve, so `make datapath-mc` also runs a **low-supply screen** at the spec's low VDD
(2.97 V, `build/datapath/mc/screen_low`): `DP_MC_SCREEN_N` = 1000
samples (same seeds), only the first handshake (its reset phase turns every C4 input on,
where that failure shows), same checks, 20 samples per deck (~7 s a sample; ngspice grows ~75 MB with every `mc_source`, so 100 a deck ran out of memory at -j6).
