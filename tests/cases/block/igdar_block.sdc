# The test block is combinational (the C-elements hold state without a clock):
# a virtual clock gives the input-to-output paths a reference. Its period is
# the one tech/spec.tcl states for igdar_block (sta_clock_ns: the N datapath's
# measured completion delay plus sta_margin); block-sta judges setup slack >= 0
# against it at every corner. No acknowledge loop closes inside this block.
create_clock -name vclk -period 11.3
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
