// Synth-check case: a level-sensitive latch written as always @*
// with an incomplete assignment. Igdar has no latch that Yosys can map to;
// flow/block.tcl synth must FAIL naming the unmapped cells, not stop on a Tcl
// error (mk/block.mk: build/results/synthcase-latch.result).
// expect-unmapped: 2   (one latch per bit; flow/block.tcl synthcase checks the count)
module latch (
  input            g,
  input      [1:0] d,
  output reg [1:0] q
);
  always @*
    if (g) q = d;
endmodule
