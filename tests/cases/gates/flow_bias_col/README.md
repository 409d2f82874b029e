# Gate cases of bias_per_row on a drawn column (tests/gates.tcl), judged by `tclsh flow/bias_rows.tcl column ...`

Hand-written in the shape of what the datapath column step leaves: a Magic `.mag` (placements:
`use`, `transform`; magscale 1 2, a flipped second row whose origin is its top, y 8.14 um) and
the extracted LVS netlist (`.spice`, the top subcircuit's `X` lines, ports from the cells'
`.subckt` lines). Rows at y 0 and 4.07 um.

- `flow_bias_col_ok`: b0 feeds u0 (row 0), b1 feeds u1 (row 1): PASS.
- `flow_bias_col_shared`: one bias cell b0 (row 0) feeds u0 and u1 (row 1): FAIL.
