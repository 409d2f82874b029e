# CI time

Measured by hand on 2026-12-16 (session 1); `tools/ci_time.tcl` turns a finished run's
result-file times into a per-stage table and will replace this page once a full
2-core run has been timed.

| run | cores | wall | CPU (user) | note |
|---|---|---|---|---|
| `make -j8 views` (Liberty, 3 corners, all 22 cells, from scratch) | 8 | 3.6 min | 15.7 min | after decks were pinned to one ngspice thread |
| same, before that fix | 8 | 8.1 min | 35.4 min | OpenMP threads of parallel decks competing |
| `make -j8 test` with views already built (LVS, DRC, sims, damage, STA, resim) | 8 | 1.1 min | 3.0 min | |
| `taskset -c 0,1 bash .ci/run` on a clean clone | 2 | not finished when the session ended | | at 9 min: 85 results written, 12 of 57 characterisation decks done |

Where the time goes: characterisation (15.7 CPU-min, of which the MOS-NDR C-elements,
whose benches need 40 ns edge windows, take most: see build/reports/char_benchmark.md),
then the damage tests (~6 CPU-min: the KLayout deck at ~4 s per damaged cell).

Two fixes made this session, both measured:
- ngspice decks set `num_threads=1`: two decks sharing two cores with their default
  OpenMP threads took 167 s for a deck that runs in 4 s alone (spin-waiting); with one
  thread each, both finish in 4.2 s.
- extracted-netlist sims: one deck per slow state-holding cell instead of one deck for
  all cells; the shared deck had grown to 9 min per corner, the split set runs in 20 s.
