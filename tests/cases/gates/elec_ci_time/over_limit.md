# CI time

Made up for the ci_time gate's cases (tests/gates.tcl): one second over the
spec's limit of 60 min on 2 cores (2 cores). Total wall time: **3601 s** (60.0 min).
