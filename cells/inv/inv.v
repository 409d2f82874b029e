// Functional models of the Igdar inverters.
module igdar__inv_1 (input A, output Y); assign Y = ~A; endmodule
module igdar__inv_2 (input A, output Y); assign Y = ~A; endmodule
module igdar__inv_4 (input A, output Y); assign Y = ~A; endmodule
