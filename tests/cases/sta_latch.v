// OpenSTA case for the dual-rail latch (written for this project): the rails
// come in through buffers, are latched on EN (a clock here), and their valid
// OR leaves the block; a stacked C-element joins the two latched rails' OR
// with the true rail, so the latch's Q feeds a state-holding cell too.
module sta_latch (input dt, input df, input en, output qt, output qf, output valid, output c);
  wire dtb, dfb;
  igdar__buf_2     b1 (.A(dt), .X(dtb));
  igdar__buf_2     b2 (.A(df), .X(dfb));
  igdar__drlatch_1 l1 (.DT(dtb), .DF(dfb), .EN(en), .QT(qt), .QF(qf));
  igdar__or2_1     o1 (.A(qt), .B(qf), .X(valid));
  igdar__cstk2_1   c1 (.A(valid), .B(qt), .Y(c));
endmodule
