# ring.v with its acknowledge loop left to OpenSTA, which cuts it where it likes
create_clock -name vclk -period 10.9
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
