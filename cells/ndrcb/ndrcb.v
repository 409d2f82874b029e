// Functional models of the row-biased MOS-NDR inverted C-elements: the same
// function as the baseline ones; NB is the analogue bias from igdar__ndrbias_1
// (no logic value, so the models leave it unread).
module igdar__ndrcb4_1 (input A, input B, input C, input D, input NB, output Y);
  igdar__ndrc4_1 m (.A(A), .B(B), .C(C), .D(D), .Y(Y));
endmodule
module igdar__ndrcb6_1 (input A, input B, input C, input D, input E, input F, input NB, output Y);
  igdar__ndrc6_1 m (.A(A), .B(B), .C(C), .D(D), .E(E), .F(F), .Y(Y));
endmodule
// The bias cell drives an analogue voltage (~1.2-1.6 V), not a logic level.
module igdar__ndrbias_1 (output NB);
endmodule
