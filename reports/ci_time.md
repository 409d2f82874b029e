# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1826 s** (30.4 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 27 | 0 | 9 |
| layout | 27 | 0 | 9 |
| drc | 27 | 12 | 1503 |
| lvs | 27 | 1416 | 1501 |
| lefcheck | 27 | 1 | 1496 |
| sim | 22 | 17 | 99 |
| char | 81 | 105 | 989 |
| liberty | 3 | 1502 | 1502 |
| views/sta/resim | 5 | 962 | 1780 |
| abut/tapnet | 2 | 152 | 1502 |
| damage | 133 | 968 | 1806 |
| block | 8 | 962 | 1818 |
| datapath | 28 | 1066 | 1825 |
| montecarlo | 6 | 1780 | 1780 |
| faults | 5 | 1102 | 1154 |

Run on 2026-12-16 with `make -j2` (nproc under taskset) on a clean clone of 2d917d8 (the
row-biased C4 and C6, their bias cell and the halfwidthb fault added), "377 passed, 0
failed". Other jobs (a Monte Carlo full run) shared the machine's other cores for the whole
run, so the figure is an upper bound. Against the last measurement (1426 s at b4fa35c) the
three new cells add their DRC/LVS/sims, 9 characterisation decks, 10 Monte Carlo CI decks, a
planted fault and their damage tests; the longest serial chains stay the MOS-NDR
characterisation decks and the KLayout deck of the damage tests (~4 s a run).
