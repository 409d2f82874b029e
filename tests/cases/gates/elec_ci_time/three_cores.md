# CI time

Made up for the ci_time gate's cases (tests/gates.tcl): at the spec's limit in
time, but measured on one core more than its 2 (3 cores). Total wall time: **3600 s** (60.0 min).
