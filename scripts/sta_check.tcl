# OpenSTA: read one Igdar Liberty, link a case netlist, time it.
# env: IGDAR_LIB, IGDAR_NETLIST, IGDAR_TOP, IGDAR_SDC (optional: the case's
# constraints and reports; without it, a virtual clock and one max report)
read_liberty $env(IGDAR_LIB)
read_verilog $env(IGDAR_NETLIST)
link_design $env(IGDAR_TOP)
if {[info exists env(IGDAR_SDC)] && $env(IGDAR_SDC) ne ""} {
    source $env(IGDAR_SDC)
    exit
}
create_clock -name vclk -period 20
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
exit
