// Gate case of block_sta (tests/gates.tcl): an acknowledge loop closed on
// chip. The C-element c joins the request req with the acknowledge that
// returns from its own output through i1 and i2 (a handshake stage whose
// next stage is the two inverters): c/Y -> i1 -> i2 -> c/B is a loop OpenSTA
// must break somewhere. open.sdc leaves the break to OpenSTA (the verdict
// must fail, naming the loop); cut.sdc cuts it and states the loop path's
// constraint (the verdict must pass and list the loop).
module ring (input req, output ack);
  wire y, a, b;
  igdar__ndrc2_1 c  (.A(req), .B(b), .Y(y));
  igdar__inv_1   i1 (.A(y), .Y(a));
  igdar__inv_1   i2 (.A(a), .Y(b));
  assign ack = a;
endmodule
