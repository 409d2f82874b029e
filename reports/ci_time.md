# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **1409 s** (23.5 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 23 | 0 | 10 |
| layout | 23 | 0 | 9 |
| drc | 23 | 15 | 1117 |
| lvs | 23 | 1028 | 1114 |
| lefcheck | 23 | 5 | 1107 |
| sim | 16 | 23 | 97 |
| char | 69 | 107 | 898 |
| liberty | 3 | 1115 | 1115 |
| views/sta/resim | 5 | 908 | 1223 |
| abut/tapnet | 2 | 145 | 1115 |
| damage | 114 | 909 | 1406 |
