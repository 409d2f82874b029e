// Igdar datapath (the specification, section 4): an 8-bit dual-rail register with completion
// detection. Written by hand from the specification's description (section 4), never from a
// layout; it is the source of both builds:
//   - Yosys synthesises igdar_dp_n / igdar_dp_t (flow/synth.tcl) for OpenROAD,
//     and the same synthesised netlist, with power pins added, is the LVS
//     reference of the full-custom column (datapath/column.tcl);
//   - igdar_dp_model is the behaviour every build is checked against
//     (iverilog over tests/cases/datapath stimulus, then ngspice on the
//     extracted layouts against the same expected values).
//
// Ports (all four builds):
//   dt[i], df[i]  true / false rail of bit i (dual-rail, return to zero:
//                 00 = empty spacer, 10 = 1, 01 = 0, 11 never sent)
//   en            register enable: 1 = transparent (q follows d), 0 = hold
//   qt[i], qf[i]  latched rails
//   done          completion, ACTIVE HIGH in every flavour:
//                   1 once every bit of q holds a valid code (10 or 01),
//                   0 once every bit of q is empty (00),
//                   else it holds its last value (a Muller C-element over the
//                   eight valid signals v[i] = qt[i] | qf[i]).
//
// Four-phase handshake (return to zero; README "The datapath"):
//   sender -> register: the dual-rail word itself is the request, done is the
//   acknowledge.  (1) en = 1, word empty, done = 0.  (2) the sender drives a
//   valid code on every bit, in any order and at any time.  (3) done rises
//   after the last bit is valid (never before).  (4) the sender returns every
//   bit to 00, in any order.  (5) done falls after the last bit is empty
//   (never before); back to (1).
//   register -> receiver: done is the request of the latched word q.  While
//   done = 1 the receiver may lower en to hold q (the sender may then already
//   return to the spacer: q and done hold); raising en again lets q follow d
//   (the spacer), and done falls as in (5).  en changes only while done is
//   stable (not during a word's arrival).
//
// Flavour N (MOS-NDR): the C-elements are INVERTED (Y low when all inputs are
// 1) with a reduced swing, so each C4 output goes through an igdar__inv_1
// (polarity and full swing restored) before the C2, and the C2 output through a
// last igdar__inv_1: done is active high, full swing.
// Flavour T (tree-and-latch C4 igdar__ctree4_1, stacked C2 igdar__cstk2_1):
// non-inverted, full swing; done is the C2 output directly.

// ---- behaviour ---------------------------------------------------------------
module igdar_dp_model (
  input  [7:0] dt, input [7:0] df, input en,
  output reg [7:0] qt, output reg [7:0] qf, output reg done
);
  reg c0, c1;                           // the two C4 outputs, active high
  wire [7:0] v = qt | qf;               // valid per bit
  always @* if (en) begin qt = dt; qf = df; end
  always @* if (&v[3:0]) c0 = 1'b1; else if (~|v[3:0]) c0 = 1'b0;
  always @* if (&v[7:4]) c1 = 1'b1; else if (~|v[7:4]) c1 = 1'b0;
  always @* if (c0 & c1) done = 1'b1; else if (~(c0 | c1)) done = 1'b0;
endmodule

// ---- flavour N: MOS-NDR C4 / C2 ------------------------------------------------
module igdar_dp_n (
  input  [7:0] dt, input [7:0] df, input en,
  output [7:0] qt, output [7:0] qf, output done
);
  igdar__drlatch_1 l0 (.DT(dt[0]), .DF(df[0]), .EN(en), .QT(qt[0]), .QF(qf[0]));
  igdar__drlatch_1 l1 (.DT(dt[1]), .DF(df[1]), .EN(en), .QT(qt[1]), .QF(qf[1]));
  igdar__drlatch_1 l2 (.DT(dt[2]), .DF(df[2]), .EN(en), .QT(qt[2]), .QF(qf[2]));
  igdar__drlatch_1 l3 (.DT(dt[3]), .DF(df[3]), .EN(en), .QT(qt[3]), .QF(qf[3]));
  igdar__drlatch_1 l4 (.DT(dt[4]), .DF(df[4]), .EN(en), .QT(qt[4]), .QF(qf[4]));
  igdar__drlatch_1 l5 (.DT(dt[5]), .DF(df[5]), .EN(en), .QT(qt[5]), .QF(qf[5]));
  igdar__drlatch_1 l6 (.DT(dt[6]), .DF(df[6]), .EN(en), .QT(qt[6]), .QF(qf[6]));
  igdar__drlatch_1 l7 (.DT(dt[7]), .DF(df[7]), .EN(en), .QT(qt[7]), .QF(qf[7]));
  wire [7:0] v = qt | qf;               // valid ORs: synthesis maps them
  wire y0, y1, r0, r1, yd;
  igdar__ndrc4_1 c0 (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .Y(y0));   // 0: bits 0-3 valid
  igdar__ndrc4_1 c1 (.A(v[4]), .B(v[5]), .C(v[6]), .D(v[7]), .Y(y1));   // 0: bits 4-7 valid
  igdar__inv_1   i0 (.A(y0), .Y(r0));   // restores polarity and swing
  igdar__inv_1   i1 (.A(y1), .Y(r1));
  igdar__ndrc2_1 c2 (.A(r0), .B(r1), .Y(yd));                          // 0: all valid
  igdar__inv_1   i2 (.A(yd), .Y(done));
endmodule

// ---- flavour T: tree-and-latch C4, stacked C2 -----------------------------------
module igdar_dp_t (
  input  [7:0] dt, input [7:0] df, input en,
  output [7:0] qt, output [7:0] qf, output done
);
  igdar__drlatch_1 l0 (.DT(dt[0]), .DF(df[0]), .EN(en), .QT(qt[0]), .QF(qf[0]));
  igdar__drlatch_1 l1 (.DT(dt[1]), .DF(df[1]), .EN(en), .QT(qt[1]), .QF(qf[1]));
  igdar__drlatch_1 l2 (.DT(dt[2]), .DF(df[2]), .EN(en), .QT(qt[2]), .QF(qf[2]));
  igdar__drlatch_1 l3 (.DT(dt[3]), .DF(df[3]), .EN(en), .QT(qt[3]), .QF(qf[3]));
  igdar__drlatch_1 l4 (.DT(dt[4]), .DF(df[4]), .EN(en), .QT(qt[4]), .QF(qf[4]));
  igdar__drlatch_1 l5 (.DT(dt[5]), .DF(df[5]), .EN(en), .QT(qt[5]), .QF(qf[5]));
  igdar__drlatch_1 l6 (.DT(dt[6]), .DF(df[6]), .EN(en), .QT(qt[6]), .QF(qf[6]));
  igdar__drlatch_1 l7 (.DT(dt[7]), .DF(df[7]), .EN(en), .QT(qt[7]), .QF(qf[7]));
  wire [7:0] v = qt | qf;
  wire r0, r1;
  igdar__ctree4_1 c0 (.A(v[0]), .B(v[1]), .C(v[2]), .D(v[3]), .Y(r0));  // 1: bits 0-3 valid
  igdar__ctree4_1 c1 (.A(v[4]), .B(v[5]), .C(v[6]), .D(v[7]), .Y(r1));
  igdar__cstk2_1  c2 (.A(r0), .B(r1), .Y(done));
endmodule
