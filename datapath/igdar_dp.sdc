# The datapath holds state without a clock (latches enabled by en, C-elements):
# a virtual clock only gives the input-to-output paths a reference. The
# latches' enable is a clock to OpenSTA (Liberty latch groups): en is one.
create_clock -name en -period 20 [get_ports en]
create_clock -name vclk -period 20
set_input_delay  0 -clock vclk [get_ports {dt[*] df[*]}]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
