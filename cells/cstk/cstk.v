// Functional models of the Igdar stacked static C-elements (output not inverted):
// Y rises when every input is 1, falls when every input is 0, else holds.
module igdar__cstk2_1 (input A, input B, output reg Y);
  always @* if (A & B) Y = 1'b1; else if (~(A | B)) Y = 1'b0;
endmodule
module igdar__cstk4_1 (input A, input B, input C, input D, output reg Y);
  always @* if (A & B & C & D) Y = 1'b1; else if (~(A | B | C | D)) Y = 1'b0;
endmodule
