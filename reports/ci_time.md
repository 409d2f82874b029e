# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **2898 s** (48.3 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 27 | 0 | 96 |
| layout | 27 | 0 | 9 |
| drc | 27 | 15 | 2453 |
| lvs | 27 | 2453 | 2518 |
| lefcheck | 27 | 9 | 2453 |
| pexcheck | 27 | 10 | 2453 |
| kpex | 28 | 2484 | 2773 |
| sim | 38 | 97 | 234 |
| char | 153 | 237 | 1438 |
| liberty | 6 | 2519 | 2519 |
| views/sta/resim | 8 | 1440 | 2773 |
| abut/tapnet | 2 | 235 | 278 |
| damage | 164 | 1461 | 2875 |
| block | 8 | 1441 | 2831 |
| datapath | 30 | 1447 | 2816 |
| montecarlo | 6 | 2771 | 2771 |
| faults | 5 | 1734 | 1824 |
| cases | 20 | 1451 | 1454 |
| gatecases | 161 | 1782 | 2819 |
| flows | 7 | 1452 | 2800 |

Run on 2026-12-17 with `make -j2` (nproc under taskset) on a clean clone of e1a1bf8, with an
empty HOME and ../shared beside it (KLayout-PEX installed into build/kpex-venv by `.ci/run`):
"846 passed, 0 failed", UNMET 103. The other six cores ran lighter work (edits and short
single-process checks). Within the specification's limit of 60 minutes on 2 cores (section 9).
The cores were busy throughout: the CPU of all steps over 2 is 2847 s of the 2898 s, so the
wall time follows the CPU. Against the previous run (2817 s at df03161, 599 passed) this
one added the extraction checks (pexcheck, KLayout-PEX), the corrected netlists (~30 % longer
decks), the new characterisation (settled arcs, state-worst capacitances, latch tables) and
the models check, and saved the kit's whole model file per deck (`igdar::models`: 0.2 s
instead of 4-7 s a load) and KLayout's Python import in every step (0.6 s each). The Monte
Carlo CI decks (22.6 %, whole models: their draws follow every parameter) and the
characterisation (41.4 %, the latch's setup/hold ~100 s a corner) are the largest steps.

## Per-step profile

From `build/profile.txt` (every recipe line's wall and CPU time, written by
`tools/stepshell`, make's SHELL). CPU of all steps: **5694 s**; on 2 cores
the run cannot end before 2847 s.

| step | runs | CPU s | share | longest run s |
|---|---|---|---|---|
| igdar char | 153 | 2359 | 41.4 % | 196.1 |
| mc run | 45 | 1290 | 22.6 % | 105.6 |
| damage funcsim | 1 | 347 | 6.1 % | 347.7 |
| dp sim | 4 | 280 | 4.9 % | 94.7 |
| igdar sim | 38 | 258 | 4.5 % | 25.9 |
| damage spacing | 27 | 214 | 3.8 % | 13.8 |
| igdar drc | 27 | 164 | 2.9 % | 7.2 |
| faults run | 5 | 101 | 1.8 % | 42.2 |
| damage contact | 23 | 97 | 1.7 % | 13.2 |
| dp mc | 1 | 77 | 1.4 % | 77.1 |
| gatecheck run | 161 | 64 | 1.1 % | 7.4 |
| igdar abut | 1 | 60 | 1.1 % | 60.2 |
| igdar kpex | 27 | 50 | 0.9 % | 3.8 |
| dp damage | 2 | 47 | 0.8 % | 24.1 |
| damage cut | 18 | 31 | 0.5 % | 2.6 |
| igdar kpex-lvs | 1 | 30 | 0.5 % | 30.9 |

(steps under 0.5 % of the CPU left out)

The ten longest single runs:

| CPU s | wall s | command |
|---|---|---|
| 347 | 348 | `tclsh tests/damage/damage.tcl funcsim tt_025C_3v30` |
| 196 | 196 | `tclsh scripts/igdar.tcl char tt_025C_3v30 igdar__drlatch_1` |
| 176 | 176 | `tclsh scripts/igdar.tcl char tt_025C_5v00 igdar__drlatch_1` |
| 155 | 155 | `tclsh scripts/igdar.tcl char ss_100C_2v97 igdar__drlatch_1` |
| 153 | 153 | `tclsh scripts/igdar.tcl char ff_n40C_5v50 igdar__drlatch_1` |
| 151 | 151 | `tclsh scripts/igdar.tcl char ss_100C_4v50 igdar__drlatch_1` |
| 148 | 148 | `tclsh scripts/igdar.tcl char ff_n40C_3v63 igdar__drlatch_1` |
| 106 | 106 | `tclsh char/mc.tcl run igdar__ndrcb6_1 mc_4v50,mc_5v00,mc_5v50 20 build/mc/ci  && touch build/mc/ci/igdar__ndrcb` |
| 95 | 95 | `tclsh datapath/dp.tcl sim pnr_t tt_025C_3v30` |
| 89 | 89 | `tclsh scripts/igdar.tcl char tt_025C_5v00 igdar__ndrcb6_1` |
