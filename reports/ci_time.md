# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1841 s** (30.7 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 27 | 0 | 5 |
| layout | 27 | 0 | 5 |
| drc | 27 | 7 | 1563 |
| lvs | 27 | 1515 | 1562 |
| lefcheck | 27 | 4 | 1559 |
| sim | 40 | 10 | 122 |
| char | 156 | 127 | 1258 |
| liberty | 6 | 1562 | 1562 |
| views/sta/resim | 8 | 1222 | 1799 |
| abut/tapnet | 2 | 162 | 1562 |
| damage | 133 | 1226 | 1823 |
| block | 8 | 1222 | 1833 |
| datapath | 28 | 1294 | 1839 |
| montecarlo | 6 | 1799 | 1799 |
| faults | 5 | 1315 | 1348 |

Run on 2026-12-16 with `make -j2` (nproc under taskset) on a clean clone of 383878e (the
row-biased C4 and C6 with their bias cell, the halfwidthb fault, the 5 V corners: Liberty at
three more corners, function sims at tt 5.0 V / ss 4.5 V, STA of the 5 V chain), "428 passed,
0 failed". Other jobs (Monte Carlo decks) shared the machine's other cores for the whole run,
so the figure is an upper bound. The clone of 2d917d8 before the 5 V corners took 1826 s ("377
passed"); the 5 V work added little wall time because make -j2 overlaps it with the
serial chains, which stay the MOS-NDR characterisation decks and the KLayout deck of the
damage tests (~4 s a run). Later commits add the Monte Carlo CI decks at 4.5-5.5 V (20
samples each for the cells made for 5 V).
