# ring.v with its acknowledge loop cut in the SDC at the C-element's B -> Y arc
# (the acknowledge's arrival at c), and the loop path timed as a stated
# constraint: req -> c -> i1 -> i2 -> c/B within one period
create_clock -name vclk -period 10.9
set_input_delay  0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
set_disable_timing -from B -to Y [get_cells c]
set_max_delay 10.9 -through [get_pins i1/Y] -through [get_pins c/B]
