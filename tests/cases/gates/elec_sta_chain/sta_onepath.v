// The sta_lib gate's just-inside chain case: one inverter from input a to
// output y, a path OpenSTA times (its twin sta_nopath.v differs in one pin).
module sta_onepath (input a, output y);
  wire lo;
  igdar__tielo_1 t0 (.LO(lo));
  igdar__inv_1   u1 (.A(a), .Y(y));
endmodule
