# Igdar block: floorplan, taps, power grid, placement, fill, routing, in
# OpenROAD, driven by the platform (flow/platform/config.mk + the generated
# files in $PLATFORM_BUILD) and the design config (tests/cases/block/config.mk),
# all read from the environment as the ORFS scripts do.
#   openroad -exit flow/pnr.tcl     (run from build/block by mk/block.mk)
# Writes: 6_final.odb / .def / .v (with power pins, fillers kept), one
# 6_final_<rc>.spef per RC corner, route_drc.rpt, nets.status, taps.rows and
# pnr.metrics (one "key value" a line), which flow/block.tcl judges.
proc env {k} {
    if {![info exists ::env($k)] || $::env($k) eq ""} { error "pnr.tcl: environment variable $k is not set" }
    return $::env($k)
}
set metrics {}
proc metric {k v} { lappend ::metrics $k $v; puts "IGDAR-METRIC $k $v" }
set t0 [clock milliseconds]

# One bias cell per row, like taps (the design rule of the row-biased
# C-elements, cells/ndrcb/cell.tcl -bias): after detailed placement, every
# bias cell of the netlist whose output feeds bias pins only is removed with
# that net; every row holding a row-biased cell gets one bias cell, placed in
# the free sites nearest the row's biased cells (FIRM), and a net from its
# output to their bias pins (igdar_nb_<row>). BIAS_CELLS: CELL PIN BIASCELL BIASPIN ...
# Metrics: bias_rows (rows given a bias cell), bias_removed (netlist bias cells).
proc bias_rows {} {
    set block [ord::get_db_block]
    set db [ord::get_db]
    set spec [expr {[info exists ::env(BIAS_CELLS)] ? $::env(BIAS_CELLS) : ""}]
    set biased [dict create]; set bmasters [dict create]
    foreach {c p bc bp} $spec { dict set biased $c [list $p $bc $bp]; dict set bmasters $bc $bp }
    # the biased instances by row (their y)
    set byrow [dict create]
    foreach i [$block getInsts] {
        set m [[$i getMaster] getName]
        if {[dict exists $biased $m]} { dict lappend byrow [[$i getBBox] yMin] $i }
    }
    # the netlist's bias cells that feed bias pins only, and their nets
    set removed 0
    foreach i [$block getInsts] {
        set m [[$i getMaster] getName]
        if {![dict exists $bmasters $m]} continue
        set it [$i findITerm [dict get $bmasters $m]]
        set net [$it getNet]
        set only 1
        if {$net ne "NULL"} {
            foreach o [$net getITerms] {
                if {$o eq $it} continue
                set om [[[$o getInst] getMaster] getName]
                if {![dict exists $biased $om] || [[$o getMTerm] getName] ne [lindex [dict get $biased $om] 0]} { set only 0 }
            }
            if {[llength [$net getBTerms]]} { set only 0 }
        }
        if {!$only} continue
        if {$net ne "NULL"} { odb::dbNet_destroy $net }
        odb::dbInst_destroy $i
        incr removed
    }
    set n 0
    dict for {y insts} $byrow {
        set row ""
        foreach r [$block getRows] { if {[[$r getBBox] yMin] == $y} { set row $r } }
        if {$row eq ""} { error "bias_rows: no row at y $y" }
        set rb [$row getBBox]
        set bc [lindex [dict get $biased [[[lindex $insts 0] getMaster] getName]] 1]
        set bp [dict get $bmasters $bc]
        set master [$db findMaster $bc]
        set sw [$row getSpacing]
        set w [$master getWidth]
        # occupied stretches of the row, and the free run nearest the biased cells
        set occ {}
        foreach i [$block getInsts] {
            set b [$i getBBox]
            if {[$b yMin] == $y} { lappend occ [list [$b xMin] [$b xMax]] }
        }
        set occ [lsort -integer -index 0 $occ]
        set want 0
        foreach i $insts { set want [expr {$want + [[$i getBBox] xMin]}] }
        set want [expr {$want / [llength $insts]}]
        set best ""; set x0 [$rb xMin]
        foreach o [concat $occ [list [list [$rb xMax] [$rb xMax]]]] {
            lassign $o a b
            if {$a - $x0 >= $w} {
                # the site-aligned position in [x0, a - w] nearest want
                set x [expr {min(max($want, $x0), $a - $w)}]
                set x [expr {[$rb xMin] + (($x - [$rb xMin]) / $sw) * $sw}]
                if {$x < $x0} { set x [expr {$x + $sw}] }
                if {$x + $w <= $a && ($best eq "" || abs($x - $want) < abs($best - $want))} { set best $x }
            }
            set x0 [expr {max($x0, $b)}]
        }
        if {$best eq ""} { error "bias_rows: no free [expr {double($w) / [$block getDbUnitsPerMicron]}] um in [$row getName] for $bc" }
        set name igdar_bias_[$row getName]
        set inst [odb::dbInst_create $block $master $name]
        $inst setOrient [$row getOrient]
        $inst setLocation $best $y
        $inst setPlacementStatus FIRM
        set net [odb::dbNet_create $block igdar_nb_[$row getName]]
        $net setSigType SIGNAL
        [$inst findITerm $bp] connect $net
        foreach i $insts {
            [$i findITerm [lindex [dict get $biased [[$i getMaster] getName]] 0]] connect $net
        }
        incr n
    }
    metric bias_rows $n
    metric bias_removed $removed
}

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
bias_rows
detailed_placement   ;# the placer's own grid learns the bias cells (FIRM: they stay)
filler_placement [env FILL_CELLS]
global_connect   ;# the fillers placed just now get their rails too
check_placement -verbose

# the taps of every row, for flow/block.tcl's tap-span check (taps.rows: one
# line per row, "NAME XMIN XMAX Y" then each tap's "X0 X1", in DEF units;
# the first line "dbu N")
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set h [open taps.rows w]
puts $h "dbu $dbu"
foreach row [$block getRows] {
    set rb [$row getBBox]
    set taps {}
    foreach i [$block getInsts] {
        if {[[$i getMaster] getName] ne $::igdar_tap_master} continue
        set b [$i getBBox]
        if {[$b yMin] == [$rb yMin]} { lappend taps [list [$b xMin] [$b xMax]] }
    }
    puts $h "[$row getName] [$rb xMin] [$rb xMax] [$rb yMin] [join [lsort -integer -index 0 $taps]]"
}
close $h
metric tap_rows [llength [$block getRows]]

# ---- route ------------------------------------------------------------------
set_routing_layers -signal [env MIN_ROUTING_LAYER]-[env MAX_ROUTING_LAYER]
global_route
# TritonRoute's violations (route_drc.rpt, written even when empty) and every
# signal net with two or more pins, routed or not (nets.status: "NET routed" or
# "NET unrouted"), for flow/block.tcl's route check
file delete route_drc.rpt
detailed_route -output_drc route_drc.rpt -verbose 0
if {![file exists route_drc.rpt]} { close [open route_drc.rpt w] }
set h [open nets.status w]
foreach n [$block getNets] {
    if {[$n getSigType] ni {SIGNAL CLOCK}} continue
    if {[llength [$n getITerms]] + [llength [$n getBTerms]] < 2} continue
    puts $h "[$n getName] [expr {[$n getWire] eq "NULL" ? "unrouted" : "routed"}]"
}
close $h
metric routed 1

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
# parasitics: one SPEF per RC corner, each extracted with its own rules file
# (a new extraction replaces the last: the same numbers as a fresh session)
foreach k [env RCX_CORNERS] {
    file delete 6_final_$k.spef
    if {[catch {
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file [env RCX_RULES_$k]
        write_spef 6_final_$k.spef
    } err]} { puts "IGDAR-RCX-ERROR $k: $err" }
}
metric pnr_seconds [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set h [open pnr.metrics w]
foreach {k v} $metrics { puts $h "$k $v" }
close $h
