# OpenSTA (run in the design's work folder): our Liberty corners, the routed
# netlist and, per corner, the SPEF of the RC corner it pairs with
# (STA_CORNERS: NAME:LIBERTY_VARIABLE:RC_CORNER, flow/platform/config.mk).
# Printed, in order, for flow/block.tcl's verdict (blk::sta_verdict):
#   IGDAR-STA parasitics CORNER RC FILE     one per corner read
#   IGDAR-STA-CORNER k                      the worst setup path of corner k
#   IGDAR-STA-LOOPS / IGDAR-STA-DISABLED    every loop OpenSTA found, and every
#                                           disabled edge with its reason (a
#                                           loop OpenSTA cut itself says "loop")
#   IGDAR-STA-CHECKS                        SPEF annotation, slew and cap checks
#   IGDAR-STA-SLEW k / IGDAR-STA-CAP k      pins over the Liberty's max
#                                           transition / max capacitance
# env: STA_CORNERS and the Liberty variables it names, DESIGN_NAME, SDC_FILE;
# IGDAR_STA_NETLIST (default 6_final.v), IGDAR_STA_ONLY (the corners to time,
# default all: the gate cases), IGDAR_STA_SPEF (0: no parasitics, a case netlist)
set corners {}
foreach c $env(STA_CORNERS) {
    lassign [split $c :] k v rc
    if {[info exists env(IGDAR_STA_ONLY)] && $env(IGDAR_STA_ONLY) ne "" && $k ni $env(IGDAR_STA_ONLY)} continue
    lappend corners $k; set libvar($k) $v; set rcof($k) $rc
}
define_corners {*}$corners
foreach k $corners {
    foreach f $env($libvar($k)) { read_liberty -corner $k $f }
}
set netlist [expr {[info exists env(IGDAR_STA_NETLIST)] ? $env(IGDAR_STA_NETLIST) : "6_final.v"}]
read_verilog $netlist
link_design $env(DESIGN_NAME)
read_sdc $env(SDC_FILE)
if {![info exists env(IGDAR_STA_SPEF)] || $env(IGDAR_STA_SPEF) ne "0"} {
    foreach k $corners {
        set f 6_final_$rcof($k).spef
        if {[file exists $f]} {
            read_spef -corner $k $f
            puts "IGDAR-STA parasitics $k $rcof($k) $f"
        }
    }
}
foreach k $corners {
    puts "IGDAR-STA-CORNER $k"
    report_checks -corner $k -path_delay max -fields {slew cap} -digits 3
}
puts "IGDAR-STA-LOOPS"
sta::report_loops
puts "IGDAR-STA-DISABLED"
report_disabled_edges
puts "IGDAR-STA-CHECKS"
report_parasitic_annotation -report_unannotated
foreach k $corners {
    puts "IGDAR-STA-SLEW $k"
    report_check_types -corner $k -max_slew -violators -digits 3 -no_line_splits
    puts "IGDAR-STA-CAP $k"
    report_check_types -corner $k -max_capacitance -violators -digits 4 -no_line_splits
}
puts "IGDAR-STA-END"
