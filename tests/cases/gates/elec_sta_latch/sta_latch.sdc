# The sta_latch gate's just-past case (tests/gates.tcl): a copy of tests/cases/sta_latch.sdc
# whose first '# expect:' line asks for a negative-level latch, which the report cannot match.
# Constraints for tests/cases/sta_latch.v (written for this project): EN is the
# latch clock (transparent while high). Lines "# expect: RE" are regular
# expressions the OpenSTA report must contain (scripts/lib.tcl igdar::step_sta).
# expect: Endpoint: l1 \(negative level-sensitive latch clocked by en\)
# expect: Startpoint: l1 \(positive level-sensitive latch clocked by en\)
# expect: library setup time
# expect: u?l1/QT \(igdar__drlatch_1\)
create_clock -name en -period 20 [get_ports en]
set_input_delay 1 -clock en [list [get_ports dt] [get_ports df]]
set_output_delay 0 -clock en [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay max -from [get_pins l1/EN] -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
