# The datapath holds state without a clock. OpenSTA times latch paths only
# from a clock, so en (the latches' enable) is one; a virtual clock gives the
# ports a reference. The rails' setup to the latches is not a constraint of
# this asynchronous register (the handshake orders data and en), so those
# paths are false: the worst path left is en -> latch -> valid OR -> C4 ->
# C2 -> done, STA's view of the completion path (the ngspice runs measure it).
create_clock -name en -period 20 [get_ports en]
create_clock -name vclk -period 20
set_input_delay  0 -clock vclk [get_ports {dt[*] df[*]}]
set_output_delay 0 -clock vclk [all_outputs]
set_false_path -from [get_ports {dt[*] df[*]}]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
