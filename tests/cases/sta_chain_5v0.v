// The OpenSTA chain at the 5v0 corners: the cells made for 5 V on one path (the
// baseline MOS-NDR C4 and C6 and the tracking C2 are made for 3v3 only; the row-biased
// C4 and C6 take their place, with their bias cell).
module sta_chain_5v0 (input a, input b, output y, output c2, output c6, output ct);
  wire n1, n2, n3, n4, n5, n6, n7, hi, lo, nb;
  igdar__inv_1   u1 (.A(a), .Y(n1));
  igdar__nand2_1 u2 (.A(n1), .B(b), .Y(n2));
  igdar__nor2_1  u3 (.A(n2), .B(lo), .Y(n3));
  igdar__or2_1   u4 (.A(n3), .B(lo), .X(n4));
  igdar__inv_2   u5 (.A(n4), .Y(n5));
  igdar__buf_2   u6 (.A(n5), .X(n6));
  igdar__inv_4   u7 (.A(n6), .Y(n7));
  wire n8;
  igdar__buf_4   u8 (.A(n7), .X(n8));
  igdar__ndrbias_1 ub (.NB(nb));
  igdar__ndrcb4_1 u9 (.A(n8), .B(n1), .C(n2), .D(b), .NB(nb), .Y(y));
  igdar__ndrc2_1 u10 (.A(n3), .B(n4), .Y(c2));
  igdar__ndrcb6_1 u11 (.A(n1), .B(n2), .C(n3), .D(n4), .E(n5), .F(n6), .NB(nb), .Y(c6));
  // stacked and tree-and-latch C-elements in series (statetable cells)
  wire s4, s2;
  igdar__cstk4_1  u12 (.A(n1), .B(n2), .C(n3), .D(n4), .Y(s4));
  igdar__cstk2_1  u13 (.A(s4), .B(n5), .Y(s2));
  igdar__ctree4_1 u14 (.A(s2), .B(n6), .C(n7), .D(n8), .Y(ct));
  igdar__tielo_1 t0 (.LO(lo));
  igdar__tiehi_1 t1 (.HI(hi));
endmodule
