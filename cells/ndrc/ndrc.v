// Functional models of the Igdar MOS-NDR inverted C-elements:
// Y falls when every input is 1, rises when every input is 0, else holds.
module igdar__ndrc2_1 (input A, input B, output reg Y);
  always @* if (A & B) Y = 1'b0; else if (~(A | B)) Y = 1'b1;
endmodule
module igdar__ndrc4_1 (input A, input B, input C, input D, output reg Y);
  always @* if (A & B & C & D) Y = 1'b0; else if (~(A | B | C | D)) Y = 1'b1;
endmodule
module igdar__ndrc6_1 (input A, input B, input C, input D, input E, input F, output reg Y);
  always @* if (A & B & C & D & E & F) Y = 1'b0; else if (~(A | B | C | D | E | F)) Y = 1'b1;
endmodule
// Tracking variants (peak current mirrored from an input replica): the same
// function, so the same model.
module igdar__ndrct2_1 (input A, input B, output Y);
  igdar__ndrc2_1 m (.A(A), .B(B), .Y(Y));
endmodule
