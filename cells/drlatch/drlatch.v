// Functional model of the Igdar dual-rail latch (one bit slice of a dual-rail
// register): two level-sensitive latches sharing the enable.
//   EN = 1: transparent, QT = DT and QF = DF (every rail code passes, including
//           the empty 00 and the invalid 11 spacer: the latch does not judge them);
//   EN = 0: QT and QF hold the values they had when EN fell.
// Change data and EN in different steps: this model, as the circuit, has no
// defined result for a data edge at the very instant EN falls (see the
// setup/hold constraints in the Liberty).
module igdar__drlatch_1 (input DT, input DF, input EN, output reg QT, output reg QF);
  always @* if (EN) begin QT = DT; QF = DF; end
endmodule
