// Functional models of the Igdar tie cells.
module igdar__tiehi_1 (output HI); assign HI = 1'b1; endmodule
module igdar__tielo_1 (output LO); assign LO = 1'b0; endmodule
