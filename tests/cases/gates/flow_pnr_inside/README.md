# Gate cases of block_pnr (tests/gates.tcl), judged by `tclsh flow/block.tcl judge pnr DIR`

Each `flow_pnr_*` folder holds the three files flow/pnr.tcl writes and the pnr verdict reads:
`taps.rows` (dbu, then per row NAME XMIN XMAX Y and each tap's X0 X1, DEF units), `nets.status`
(every signal net routed or unrouted) and `route_drc.rpt` (TritonRoute's violations, empty when none).
Rows are 45.96 um long; taps 1.92 um wide; the platform's span limit is 28.08 um.

- `flow_pnr_inside`: longest stretch 28.080 um (ROW_0, between its taps; ROW_0's far end 2 x 14.04 um),
  every net routed, no violation: PASS.
- `flow_pnr_span_28085`: ROW_0's second tap 5 nm farther: 28.085 um without a tap: FAIL.
- `flow_pnr_span_28100`: 28.100 um: FAIL.
- `flow_pnr_one_violation`: one Short in route_drc.rpt: FAIL.
- `flow_pnr_one_unrouted`: net v1 unrouted: FAIL.
