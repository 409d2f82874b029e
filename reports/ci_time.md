# CI time

Measured by `tools/ci_time.tcl` on a clean clone: `time taskset -c 0,1 bash .ci/run`
(2 cores). Total wall time: **2817 s** (47.0 min).

Stages overlap (make -j2 runs them side by side); the columns give when the first
and the last result of each stage was written, in seconds after the first one.

| stage | results | first s | last s |
|---|---|---|---|
| schematic | 27 | 1 | 19 |
| layout | 27 | 0 | 19 |
| drc | 27 | 20 | 2354 |
| lvs | 27 | 2257 | 2352 |
| lefcheck | 27 | 16 | 2347 |
| sim | 38 | 25 | 175 |
| char | 153 | 185 | 1682 |
| liberty | 6 | 2353 | 2355 |
| views/sta/resim | 8 | 1617 | 2748 |
| abut/tapnet | 2 | 176 | 219 |
| damage | 164 | 1646 | 2679 |
| block | 8 | 1618 | 2782 |
| datapath | 30 | 1623 | 2772 |
| montecarlo | 6 | 2745 | 2747 |
| faults | 5 | 1793 | 1837 |
| cases | 19 | 1629 | 1634 |
| gatecases | 123 | 1811 | 2776 |
| flows | 6 | 1631 | 2758 |

Run on 2026-12-17 with `make -j2` (nproc under taskset) on a clean clone of df03161, with an
empty HOME and ../shared beside it: "599 passed, 0 failed", UNMET 63. The other six cores were
not idle: a `make -j5 test` of the same tree shared the machine for the first ~25 min, then
three characterisation/extraction jobs of up to two processes each (memory bandwidth and cache
are shared, so this is an upper bound; the previous run, 3633 s at 603b332 beside a Monte Carlo
on the other cores, was ~29 % slower per ngspice deck than uncontended runs). Within the
specification's limit of 60 minutes on 2 cores (section 9). Earlier clean clones: 2298 s at
3fbe268 (437 passed), 1967 s at 1ac482c (426 passed). The longest serial chains stay the
MOS-NDR characterisation decks (six corners), the Monte Carlo CI decks and the KLayout deck of
the damage tests and gate cases (~4 s a run); DRC, LVS and LEF checks of the cells wait behind
them in make's order (first DRC result at 20 s, the last at 2354 s).
