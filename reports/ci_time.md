# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1426 s** (23.8 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 24 | 0 | 7 |
| layout | 24 | 0 | 7 |
| drc | 24 | 10 | 1158 |
| lvs | 24 | 1084 | 1154 |
| lefcheck | 24 | 0 | 1149 |
| sim | 18 | 14 | 65 |
| char | 72 | 71 | 663 |
| liberty | 3 | 1155 | 1155 |
| views/sta/resim | 5 | 678 | 1277 |
| abut/tapnet | 2 | 103 | 1155 |
| damage | 118 | 671 | 1424 |
| block | 8 | 663 | 1338 |
| datapath | 28 | 751 | 1356 |
| montecarlo | 4 | 1277 | 1277 |
| faults | 4 | 908 | 967 |

Run on 2026-12-16 with `make -j2` (nproc under taskset) on a clean clone of b4fa35c (the
datapath merged, the re-centred C4), "338 passed, 0 failed". Another build shared the
machine's other cores for part of the run, so the figure is an upper bound. The datapath
adds its four builds' structural checks, two extracted tt runs and one Monte Carlo sample
at 3.0, 3.3 and 3.6 V; the longest serial chains stay the MOS-NDR characterisation decks
and the KLayout deck of the damage tests (~4 s a run).
