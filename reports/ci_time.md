# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1564 s** (26.1 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 24 | 0 | 11 |
| layout | 24 | 0 | 10 |
| drc | 24 | 15 | 1270 |
| lvs | 24 | 1184 | 1265 |
| lefcheck | 24 | 1 | 1260 |
| sim | 18 | 23 | 93 |
| char | 72 | 99 | 748 |
| liberty | 3 | 1266 | 1266 |
| views/sta/resim | 5 | 761 | 1510 |
| abut/tapnet | 2 | 134 | 1266 |
| damage | 118 | 756 | 1536 |
| block | 8 | 748 | 1553 |
| datapath | 28 | 851 | 1562 |
| montecarlo | 4 | 1510 | 1510 |
| faults | 4 | 973 | 1025 |

Run on 2026-12-16 with `make -j2` (nproc under taskset) on a clean clone of 3621dab (the
datapath merged), "338 passed, 0 failed". Other builds (a Monte Carlo on the remaining
six cores) shared the machine, so the figure is an upper bound. The datapath adds its
four builds' structural checks, two extracted tt runs and one Monte Carlo sample at the
claimed supplies; the longest serial chains stay the MOS-NDR characterisation decks and
the KLayout deck of the damage tests (~4 s a run). The 3.0 V datapath sample claimed
since the re-centred C4 adds one run of ~45 s.
