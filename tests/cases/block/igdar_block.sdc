# The test block is combinational (the C-elements hold state without a clock):
# a virtual clock only gives the input-to-output paths a reference.
create_clock -name vclk -period 20
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
