# Gate cases of bias_per_row (tests/gates.tcl), judged by `tclsh flow/bias_rows.tcl def ...`

Hand-written DEF, two rows (ROW_0 at y 0, ROW_1 at y 4.07 um, flipped), as the block flow
writes them; `b*` are bias cells (igdar__ndrbias_1), `u0`/`u1` row-biased C-elements.

- `one_per_row.def`: b0 feeds u0 in ROW_0, b1 feeds u1 in ROW_1: PASS.
- `shared.def`: b0 (ROW_0) feeds u0 and u1; ROW_1 has no bias cell: FAIL.
- `two_in_row.def`: ROW_0 holds b0 and b2: FAIL.
- `crossed.def`: one bias cell per row, but b0 feeds u1 and b1 feeds u0: FAIL.
