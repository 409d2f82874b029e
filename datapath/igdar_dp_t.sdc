# Constraints of the datapath, flavour T (tree C4, stacked C2) (datapath/config_t.mk).
# The datapath holds state without a clock. OpenSTA times latch paths only
# from a clock, so en (the latches' enable) is one; a virtual clock gives the
# ports a reference. The rails' setup to the latches is not a constraint of
# this asynchronous register (the handshake orders data and en), so those
# paths are false: the worst path left is en -> latch -> valid OR -> C4 ->
# C2 -> done, STA's view of the completion path (the ngspice runs measure it).
# The acknowledge loop: done is the acknowledge to the sender and the request
# to the receiver, which answers on en; that loop closes outside this block
# (no loop for OpenSTA to cut). Its on-chip half, en -> done, is timed as the
# stated constraint: both clocks have the period tech/spec.tcl states for
# igdar_dp_t (sta_clock_ns: the measured completion delay plus sta_margin), the
# output delay of done is 0, so en -> done must fit in one period at every
# corner (block-sta judges the slack).
create_clock -name en -period 4.5 [get_ports en]
create_clock -name vclk -period 4.5
set_input_delay  0 -clock vclk [get_ports {dt[*] df[*]}]
set_output_delay 0 -clock vclk [all_outputs]
set_false_path -from [get_ports {dt[*] df[*]}]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
