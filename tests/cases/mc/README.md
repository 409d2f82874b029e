Made-up Monte Carlo summaries (char/mc.tcl's .sum form, only the keys its verdict
reads) for the CI check's sample-count limit: every claimed condition of
igdar__ndrc6_1 with 0 failures and 19 samples (one under the spec's mc_ci_n, 20:
must FAIL) or 20 (must PASS). Used by tests/cases/cli/mc_ci_n_{19,20}.txt.

`curves/`: one made-up sample each of a 2-input cell at mc_3v30 for the gate
table's mc_ci cases (tests/gates.tcl), judged by `tclsh char/mc.tcl judge FILE`
(mc::sample, mc::tally, mc::verdict on the curves laid on the condition's V(Y)
grid). The healthy sample: NDR peak 10 uA at 0.6 V, valley 2 uA at 1.5 V, one
input 6 uA, both 12 uA; each `*_inside` / `*_past` pair moves one margin to +5 %
/ -5 % of the peak current (set: all inputs 10.5 / 9.5 uA; reset: valley +0.5 /
-0.5 uA; hold low: one input 9.5 / 10.5 uA; hold high: one input 2.5 / 1.5 uA
against the 2 uA valley) or the inverter's level to 9 % / 11 % of VDD from its
rail (level). Each file's first line says what it plants.
