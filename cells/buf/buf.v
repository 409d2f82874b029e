// Functional models of the Igdar buffers.
module igdar__buf_2 (input A, output X); assign X = A; endmodule
module igdar__buf_4 (input A, output X); assign X = A; endmodule
