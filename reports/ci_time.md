# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1967 s** (32.8 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 27 | 0 | 6 |
| layout | 27 | 0 | 6 |
| drc | 27 | 8 | 1610 |
| lvs | 27 | 1530 | 1609 |
| lefcheck | 27 | 4 | 1604 |
| sim | 38 | 12 | 124 |
| char | 153 | 128 | 1144 |
| liberty | 6 | 1609 | 1610 |
| views/sta/resim | 8 | 1119 | 1914 |
| abut/tapnet | 2 | 160 | 1609 |
| damage | 133 | 1124 | 1943 |
| block | 8 | 1119 | 1957 |
| datapath | 28 | 1191 | 1965 |
| montecarlo | 6 | 1914 | 1914 |
| faults | 5 | 1212 | 1252 |

Run on 2026-12-16 with `make -j2` (nproc under taskset) on a clean clone of 1ac482c (the
row-biased C4 and C6 with their bias cell, the halfwidthb fault, the 5 V corners: Liberty at
three more corners, function sims at tt 5.0 V / ss 4.5 V, STA of the 5 V chain, Monte Carlo
CI decks at 4.5-5.5 V), "426 passed, 0 failed". Another build (a clean clone at -j6) shared
the machine's other cores for part of the run, so the figure is an upper bound. Earlier
clean clones: 1826 s at 2d917d8 (before the 5 V work, 377 passed), 1841 s at 383878e. The
longest serial chains stay the MOS-NDR characterisation decks (now at six corners) and the
KLayout deck of the damage tests (~4 s a run).
