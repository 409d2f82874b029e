# Igdar block: floorplan, taps, power grid, placement, fill, routing, in
# OpenROAD, driven by the platform (flow/platform/config.mk + the generated
# files in $PLATFORM_BUILD) and the design config (tests/cases/block/config.mk),
# all read from the environment as the ORFS scripts do.
#   openroad -exit flow/pnr.tcl     (run from build/block by mk/block.mk)
# Writes: 6_final.odb / .def / .v (with power pins, fillers kept) / .spef,
# route_drc.rpt, and pnr.metrics (one "key value" a line) for flow/block.tcl.
proc env {k} {
    if {![info exists ::env($k)] || $::env($k) eq ""} { error "pnr.tcl: environment variable $k is not set" }
    return $::env($k)
}
set metrics {}
proc metric {k v} { lappend ::metrics $k $v; puts "IGDAR-METRIC $k $v" }
set t0 [clock milliseconds]

# ---- load ------------------------------------------------------------------
read_lef [env TECH_LEF]
foreach f [env SC_LEF] { read_lef $f }
foreach f [env LIB_FILES] { read_liberty $f }
read_verilog synth.v
link_design [env DESIGN_NAME]
read_sdc [env SDC_FILE]

# ---- floorplan --------------------------------------------------------------
initialize_floorplan -utilization [env CORE_UTILIZATION] -aspect_ratio 1 \
    -core_space [env CORE_MARGIN] -site [env PLACE_SITE]
source [env MAKE_TRACKS]
source [env TAPCELL_TCL]
source [env PDN_TCL]
place_pins -hor_layers [env IO_PLACER_H] -ver_layers [env IO_PLACER_V]

# ---- place ------------------------------------------------------------------
global_placement -density [env PLACE_DENSITY]
detailed_placement
filler_placement [env FILL_CELLS]
global_connect   ;# the fillers placed just now get their rails too
check_placement -verbose

# every row: no stretch of non-tap cells longer than the latch-up span
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set span_max [expr {round($::igdar_tap_span_max * $dbu)}]
set worst 0; set bad {}
foreach row [$block getRows] {
    set rb [$row getBBox]
    set y [$rb yMin]
    set taps {}
    foreach i [$block getInsts] {
        if {[[$i getMaster] getName] ne $::igdar_tap_master} continue
        set b [$i getBBox]
        if {[$b yMin] == $y} { lappend taps [list [$b xMin] [$b xMax]] }
    }
    set taps [lsort -integer -index 0 $taps]
    if {![llength $taps]} { lappend bad "[$row getName]: no tap"; continue }
    set x [$rb xMin]
    set gaps [list [expr {2 * ([lindex $taps 0 0] - $x)}]]   ;# a row end counts double
    foreach tp $taps { lappend gaps [expr {[lindex $tp 0] - $x}]; set x [lindex $tp 1] }
    lappend gaps [expr {2 * ([$rb xMax] - $x)}]
    foreach g $gaps {
        if {$g > $worst} { set worst $g }
        if {$g > $span_max} { lappend bad "[$row getName]: [expr {double($g)/$dbu}] um without a tap" }
    }
}
metric tap_rows [llength [$block getRows]]
metric tap_span_worst_um [format %.2f [expr {double($worst) / $dbu}]]
metric tap_span_max_um $::igdar_tap_span_max
metric tap_errors [llength $bad]
if {[llength $bad]} { puts "IGDAR-TAP-ERRORS [join [lrange $bad 0 4] {; }]" }

# ---- route ------------------------------------------------------------------
set_routing_layers -signal [env MIN_ROUTING_LAYER]-[env MAX_ROUTING_LAYER]
global_route
detailed_route -output_drc route_drc.rpt -verbose 0
set nviol 0
if {[file exists route_drc.rpt]} {
    set h [open route_drc.rpt]; set nviol [regexp -all -line {^\s*violation type} [read $h]]; close $h
}
metric route_violations $nviol
set open 0
foreach n [$block getNets] {
    if {[$n getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$n getITerms]] + [llength [$n getBTerms]] < 2} continue
    if {[$n getWire] eq "NULL"} { incr open }
}
metric unrouted_nets $open

# ---- numbers ------------------------------------------------------------------
set core [$block getCoreArea]; set die [$block getDieArea]
set ca [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
metric die_w_um [format %.2f [expr {double([$die dx]) / $dbu}]]
metric die_h_um [format %.2f [expr {double([$die dy]) / $dbu}]]
metric core_area_um2 [format %.1f $ca]
set std 0.0; set n 0; set kinds [dict create]
foreach i [$block getInsts] {
    set m [$i getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    dict incr kinds [$m getName]
    if {[$m getName] eq $::igdar_tap_master || [$m getName] in [env FILL_CELLS]} continue
    set std [expr {$std + $a}]; incr n
}
metric cell_count $n
metric cell_area_um2 [format %.1f $std]
metric utilisation_pct [format %.1f [expr {100.0 * $std / $ca}]]
metric instances [llength [$block getInsts]]
metric masters [join [lmap {k v} $kinds {string cat $k=$v}] ,]

# ---- outputs ----------------------------------------------------------------
write_db 6_final.odb
write_def 6_final.def
# LVS reference: power pins and every cell with devices (decaps too); the
# cells without devices (tap, fill: NODEVICE_CELLS) are left out, as Magic's
# extraction leaves them out of the layout netlist
write_verilog -include_pwr_gnd -remove_cells [env NODEVICE_CELLS] 6_final_pwr.v
write_verilog 6_final.v
if {[catch {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [env RCX_RULES]
    write_spef 6_final.spef
} err]} { puts "IGDAR-RCX-ERROR $err" }
metric pnr_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set h [open pnr.metrics w]
foreach {k v} $metrics { puts $h "$k $v" }
close $h
