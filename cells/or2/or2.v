// Functional model of the Igdar OR2.
module igdar__or2_1 (input A, input B, output X); assign X = A | B; endmodule
