# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1625 s** (27.1 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 24 | 0 | 7 |
| layout | 24 | 0 | 7 |
| drc | 24 | 11 | 1290 |
| lvs | 24 | 1209 | 1283 |
| lefcheck | 24 | 2 | 1276 |
| sim | 18 | 15 | 71 |
| char | 72 | 77 | 896 |
| liberty | 3 | 1284 | 1284 |
| views/sta/resim | 5 | 911 | 1414 |
| abut/tapnet | 2 | 114 | 1284 |
| damage | 120 | 905 | 1623 |
| block | 8 | 897 | 1454 |
| montecarlo | 4 | 1414 | 1414 |
| faults | 3 | 1042 | 1071 |

Run on 2026-12-16 with `make -j2` (nproc under taskset) on a clean clone of e3c96e0,
"311 passed, 0 failed", 49.5 CPU-min of user time. Another engineer's build shared
the machine, so the figure is an upper bound. The longest serial chains are the
MOS-NDR characterisation decks (40 ns edge windows) and the KLayout deck of the
damage tests (~4 s a run, 120 results).
