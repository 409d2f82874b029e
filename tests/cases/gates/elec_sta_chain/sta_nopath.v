// The sta_lib gate's just-past chain case: sta_onepath.v with the inverter's
// input on the tie-low cell instead of input a, so no path reaches y from a
// timed start point and the report holds no data arrival time.
module sta_nopath (input a, output y);
  wire lo;
  igdar__tielo_1 t0 (.LO(lo));
  igdar__inv_1   u1 (.A(lo), .Y(y));
endmodule
