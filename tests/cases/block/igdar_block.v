// Igdar test block (the specification, section 9): completion detection over a 6-bit dual-rail word,
// small enough for CI, using every row cell of the library at least once.
// Yosys maps the RTL part to Igdar cells; the C-elements and the drive-strength
// cells that synthesis would not choose are instantiated by hand below.
// The flow's coverage check (flow/block.tcl cover) FAILS when a logic or tie
// cell of the registry (cells/*/cell.tcl) is missing from the synthesised
// netlist: a new cell is added by one more instance in the section marked
// "C-elements" (or "drivers"), fed from the valid/rail wires already here.
module igdar_block (
  input  [5:0] t,        // true rails
  input  [5:0] f,        // false rails
  input        en,       // dual-rail latch enable
  output       qt0,      // bit 0 latched, true rail
  output       qf0,      // bit 0 latched, false rail
  output       c2_n,     // C2 of bits 0-1, restored (active low: all valid)
  output       c4_n,     // C4 of bits 2-5
  output       c6_n,     // C6 of bits 0-5
  output       done,     // all C-elements agree that the word is complete
  output       err,      // some bit has both rails high (illegal code)
  output       any,      // some bit is valid (buffered, x4)
  output       id_hi,    // constants: tie cells
  output       id_lo
);
  // ---- synthesised logic -------------------------------------------------
  wire [5:0] v = t | f;                 // per-bit valid
  assign err   = |(t & f);
  wire   any_i = |v;

  // ---- C-elements (by hand: statetable cells, Yosys does not infer them) --
  // Each MOS-NDR output has a reduced swing: an igdar__inv_1 right behind it
  // restores full rail (as in the cell's own simulation).
  wire y2, y4, y6;
  igdar__ndrc2_1 uc2 (.A(v[0]), .B(v[1]), .Y(y2));
  igdar__ndrc4_1 uc4 (.A(v[2]), .B(v[3]), .C(v[4]), .D(v[5]), .Y(y4));
  igdar__ndrc6_1 uc6 (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .E(v[4]), .F(v[5]), .Y(y6));
  wire r2, r4, r6;                      // restored, active high: complete
  igdar__inv_1   ur2 (.A(y2), .Y(r2));
  igdar__inv_1   ur4 (.A(y4), .Y(r4));
  igdar__inv_1   ur6 (.A(y6), .Y(r6));
  // tracking variant over the same bits
  wire yt2, rt2;
  igdar__ndrct2_1 ut2 (.A(v[0]), .B(v[1]), .Y(yt2));
  igdar__inv_1   urt2 (.A(yt2), .Y(rt2));
  // row-biased variants: one bias cell, its NB net routed to both
  wire nb, yb4, yb6, rb4, rb6;
  igdar__ndrbias_1 ubias (.NB(nb));
  igdar__ndrcb4_1 ub4 (.A(v[2]), .B(v[3]), .C(v[4]), .D(v[5]), .NB(nb), .Y(yb4));
  igdar__ndrcb6_1 ub6 (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .E(v[4]), .F(v[5]), .NB(nb), .Y(yb6));
  igdar__inv_1   urb4 (.A(yb4), .Y(rb4));
  igdar__inv_1   urb6 (.A(yb6), .Y(rb6));
  // conventional C-elements (output not inverted) over the same bits
  wire s2, s4, st4;
  igdar__cstk2_1  us2 (.A(v[0]), .B(v[1]), .Y(s2));
  igdar__cstk4_1  us4 (.A(v[2]), .B(v[3]), .C(v[4]), .D(v[5]), .Y(s4));
  igdar__ctree4_1 ust (.A(v[2]), .B(v[3]), .C(v[4]), .D(v[5]), .Y(st4));
  // one bit slice of a dual-rail register
  igdar__drlatch_1 ul0 (.DT(t[0]), .DF(f[0]), .EN(en), .QT(qt0), .QF(qf0));

  // ---- output drivers (by hand: synthesis picks no drive strengths) ------
  wire r6b;
  igdar__inv_2   ud2 (.A(r2), .Y(c2_n));
  igdar__inv_4   ud4 (.A(r4), .Y(c4_n));
  igdar__buf_2   ud6 (.A(r6), .X(r6b));
  assign c6_n  = ~r6b;
  assign done  = r2 & r4 & r6b & rt2 & rb4 & rb6 & s2 & s4 & st4;
  igdar__buf_4   uda (.A(any_i), .X(any));

  // ---- constants (Yosys hilomap puts tie cells here) ---------------------
  assign id_hi = 1'b1;
  assign id_lo = 1'b0;
endmodule
