// Synth-check case: a 4-bit counter. Igdar has no flip-flop, so
// Yosys cannot map the register to Igdar cells; flow/block.tcl synth must FAIL
// naming the unmapped cells (mk/block.mk: build/results/synthcase-counter4.result).
// expect-unmapped: 4   (one flip-flop per bit; flow/block.tcl synthcase checks the count)
module counter4 (
  input        clk,
  input        rst,
  input        en,
  output reg [3:0] q
);
  always @(posedge clk)
    if (rst)     q <= 4'd0;
    else if (en) q <= q + 4'd1;
endmodule
