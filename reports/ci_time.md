# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **2298 s** (38.3 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 27 | 1 | 22 |
| layout | 27 | 0 | 22 |
| drc | 27 | 23 | 1935 |
| lvs | 27 | 1857 | 1934 |
| lefcheck | 27 | 1 | 1929 |
| sim | 38 | 28 | 181 |
| char | 153 | 186 | 1445 |
| liberty | 6 | 1935 | 1936 |
| views/sta/resim | 8 | 1407 | 2092 |
| abut/tapnet | 2 | 215 | 1934 |
| damage | 133 | 1417 | 2208 |
| block | 8 | 1407 | 2217 |
| datapath | 30 | 1503 | 2258 |
| montecarlo | 6 | 2089 | 2091 |
| faults | 5 | 1573 | 1616 |
| cases | 9 | 1409 | 1411 |

Run on 2026-12-17 with `make -j2` (nproc under taskset) on a clean clone of 3fbe268 (issue 15:
the spec file, the UNMET list, the command and synth cases, the tt sims of the two routed
datapath builds added to the test), with an empty HOME and ../shared beside it: "437 passed,
0 failed", UNMET 89. No other build shared cores 0-1 (a `make release` on cores 2-7 ran for
about a minute). Earlier clean clones: 1967 s at 1ac482c (426 passed), 1826 s at 2d917d8,
1841 s at 383878e. The longest serial chains stay the MOS-NDR characterisation decks (six
corners) and the KLayout deck of the damage tests (~4 s a run).
