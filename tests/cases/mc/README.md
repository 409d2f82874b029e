Made-up Monte Carlo summaries (char/mc.tcl's .sum form, only the keys its verdict
reads) for the CI check's sample-count limit: every claimed condition of
igdar__ndrc6_1 with 0 failures and 19 samples (one under the spec's mc_ci_n, 20:
must FAIL) or 20 (must PASS). Used by tests/cases/cli/mc_ci_n_{19,20}.txt.
