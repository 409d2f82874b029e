# CI time

Made up for the ci_time gate's cases (tests/gates.tcl): exactly at the spec's
limit, 60 min on 2 cores (2 cores). Total wall time: **3600 s** (60.0 min).
