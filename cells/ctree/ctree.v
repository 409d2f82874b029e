// Functional model of the Igdar tree-and-latch C-element (output not inverted):
// Y rises when every input is 1, falls when every input is 0, else holds.
module igdar__ctree4_1 (input A, input B, input C, input D, output reg Y);
  always @* if (A & B & C & D) Y = 1'b1; else if (~(A | B | C | D)) Y = 1'b0;
endmodule
