# OpenSTA (run in build/block): our Liberty, the routed netlist and the
# OpenRCX parasitics; the worst input-to-output path at each corner given.
# Then, per corner (IGDAR-STA-UNMET k), every endpoint with a violated slack
# and every pin over its max transition, one line each (flow/block.tcl sta
# turns them into UNMET rows).
# env: LIB_FILES SLOW_LIB_FILES FAST_LIB_FILES DESIGN_NAME SDC_FILE
set corners {}
foreach {k v} {tt LIB_FILES ss SLOW_LIB_FILES ff FAST_LIB_FILES} { lappend corners $k }
define_corners {*}$corners
foreach {k v} {tt LIB_FILES ss SLOW_LIB_FILES ff FAST_LIB_FILES} {
    foreach f $env($v) { read_liberty -corner $k $f }
}
read_verilog 6_final.v
link_design $env(DESIGN_NAME)
read_sdc $env(SDC_FILE)
if {[file exists 6_final.spef]} {
    read_spef 6_final.spef
    puts "IGDAR-STA parasitics 6_final.spef"
}
foreach k $corners {
    puts "IGDAR-STA-CORNER $k"
    report_checks -corner $k -path_delay max -fields {slew cap} -digits 3
}
puts "IGDAR-STA-CHECKS"
report_parasitic_annotation -report_unannotated
report_check_types -max_slew -max_capacitance -violators
foreach k $corners {
    puts "IGDAR-STA-UNMET $k"
    report_checks -corner $k -path_delay max -slack_max 0 -group_path_count 100000 -endpoint_path_count 1 \
        -format end -digits 3 -no_line_splits
    puts "IGDAR-STA-SLEW $k"
    report_check_types -corner $k -max_slew -violators -digits 3 -no_line_splits
}
