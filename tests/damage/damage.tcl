#!/usr/bin/env tclsh
# Igdar damage tests: prove that the checks bite.  Each entry builds damaged
# copies of the cells under build/damage/ (never in build/cells) and runs the
# unchanged check procedures of scripts/lib.tcl and char/liberty.tcl on them;
# the result build/results/damage-<kind>-<cell>.result PASSes only when every
# damaged variant WAS caught and the undamaged "control" copy, put through the
# same steps, was NOT (so a pass means the damage, not the copying, failed it).
# Where a damage has a just-inside twin (spacing: the gap exactly at the rule,
# on the cells `list twin` names; lef: the pin moved by 0 nm, every cell),
# build/results/inside-<kind>-<cell>.result PASSes only when every twin passed
# the same check.
#
#   tclsh tests/damage/damage.tcl list logic            cells with a logic function
#   tclsh tests/damage/damage.tcl list twin             cells whose spacing damage has a twin at the rule
#   tclsh tests/damage/damage.tcl spacing CELL          1: Magic DRC + KLayout deck
#   tclsh tests/damage/damage.tcl contact CELL          2: LVS
#   tclsh tests/damage/damage.tcl swap|cut CELL         3: damaged copies + LVS ...
#   tclsh tests/damage/damage.tcl funcsim CORNER        3: ... + one ngspice deck for all
#   tclsh tests/damage/damage.tcl lef CELL              4: scripts/lefcheck.py
#   tclsh tests/damage/damage.tcl lib CORNER ?LIB?      5: Liberty re-simulation, a value
#                                                       halved and 10.5 % off (caught),
#                                                       9.5 % off (passes, as the control)
#                                                       (LIB: default lib/igdar__CORNER.lib)
#   add --noop (first argument) for the sanity run: every damage planned but not
#   applied; results go to build/damage/noop/results/ and must all FAIL.
# Fault descriptions: tests/cases/damage/*.txt.
set ::root [file normalize [file join [file dirname [info script]] .. ..]]
# the pipeline's procedures, sourced as the driver scripts/igdar.tcl sources them
set n 0
foreach l [split [apply {f {set h [open $f]; set s [read $h]; close $h; return $s}} [file join $::root scripts igdar.tcl]] \n] {
    if {[regexp {^source \[file join \$::root ([^\]]+)\]\s*$} $l -> p]} { source [file join $::root {*}$p]; incr n }
}
if {!$n} {
    source [file join $::root tech rules.tcl]
    source [file join $::root scripts lib.tcl]
    source [file join $::root char liberty.tcl]
}

namespace eval dmg {
    variable noop 0
    variable redirect [dict create]   ;# cell name -> build dir of its damaged copy
    variable capture 0                ;# 1: igdar::result lines are collected, not written
    variable captured {}
    variable alias [dict create]      ;# simulation alias -> original cell
    variable simcorner "dmg_"         ;# prefix of the corner names used here
}

# ---------------------------------------------------------------- hooks
# The checks find a cell's files through igdar::bdir; a damaged copy is checked
# by pointing its name at the copy's directory.  Their result lines are
# collected (the real per-cell results stay untouched).
rename igdar::bdir igdar::dmg_bdir_orig
proc igdar::bdir {name} {
    if {[dict exists $::dmg::redirect $name]} { return [dict get $::dmg::redirect $name] }
    return [igdar::dmg_bdir_orig $name]
}
rename igdar::result igdar::dmg_result_orig
proc igdar::result {step what ok detail {unmet {}}} {
    if {$::dmg::capture} {
        set ::dmg::captured [list $step $what $ok $detail]
        puts "    check: IGDAR $step $what [expr {$ok ? {PASS} : {FAIL}}] $detail"
        return $ok
    }
    return [igdar::dmg_result_orig $step $what $ok $detail $unmet]
}
# run a check procedure on the copy in DIR of CELL (CELL "": no redirection);
# returns {ok detail}
proc dmg::check {cell dir script} {
    variable redirect
    variable capture
    variable captured
    set saved $redirect
    if {$cell ne ""} { dict set redirect $cell $dir }
    set capture 1; set captured {}
    set err [catch {uplevel #0 $script} msg]
    set capture 0
    set redirect $saved
    if {$err} { return [list 0 "check raised: $msg"] }
    return [lrange $captured 2 3]
}
# simulation aliases: a damaged copy simulated next to others in one deck has
# its own subckt name; its model, vectors and kind are its cell's
rename igdar::model_outputs igdar::dmg_model_outputs_orig
proc igdar::model_outputs {name ins outs vecs} {
    if {![dict exists $::dmg::alias $name]} { return [igdar::dmg_model_outputs_orig $name $ins $outs $vecs] }
    set base [dict get $::dmg::alias $name]
    set saved $::dmg::redirect
    dict set ::dmg::redirect $base [igdar::bdir $name]
    set r [igdar::dmg_model_outputs_orig $base $ins $outs $vecs]
    set ::dmg::redirect $saved
    return $r
}
rename igdar::vectors igdar::dmg_vectors_orig
proc igdar::vectors {name ins} {
    if {[dict exists $::dmg::alias $name]} { set name [dict get $::dmg::alias $name] }
    return [igdar::dmg_vectors_orig $name $ins]
}
# our own corner names (same conditions), so that the scratch decks of these
# runs never overwrite the real ones (build/sim/<corner>, build/char/<corner>)
proc dmg::corner {corner {prefix {}}} {
    variable simcorner
    if {$prefix eq ""} { set prefix $simcorner }
    set c $prefix$corner
    dict set ::igdar::corners $c [dict get $::igdar::corners $corner]
    return $c
}
# the re-simulation of one Liberty is the same for every damaged copy: run once
rename igdar::char::run_corner igdar::char::dmg_run_corner_orig
proc igdar::char::run_corner {corner names {only {}}} {
    set key [list $corner $names $only]
    if {![info exists ::dmg::simcache($key)]} {
        set ::dmg::simcache($key) [igdar::char::dmg_run_corner_orig $corner $names $only]
    }
    return $::dmg::simcache($key)
}

# ---------------------------------------------------------------- helpers
proc dmg::top {} {
    variable noop
    return [file join $::root build damage {*}[expr {$noop ? "noop" : ""}]]
}
# KIND's result of CELL: damage-KIND-CELL (the damaged copies were caught, the
# control passed) or, with PREFIX inside, inside-KIND-CELL (the just-inside
# twins passed the same check)
proc dmg::report {kind cell ok detail {unmet {}} {prefix damage}} {
    variable noop
    if {!$noop} { return [igdar::dmg_result_orig $prefix-$kind $cell $ok $detail $unmet] }
    set line "IGDAR $prefix-$kind $cell [expr {$ok ? {PASS} : {FAIL}}] (noop run) $detail"
    puts $line
    set d [file join [top] results]
    file mkdir $d
    igdar::spit [file join $d $prefix-$kind-$cell.result] $line\n
    return $ok
}
proc dmg::applies {kind} {
    set out {}
    foreach c $::igdar::order {
        set k [igdar::cell $c kind]
        switch $kind {
            spacing - lef - all { lappend out $c }
            twin { if {$c in $::dmg::twin_cells} { lappend out $c } }
            contact { if {$k in {logic tie decap bias}} { lappend out $c } }
            swap - cut - logic { if {$k eq "logic"} { lappend out $c } }
            lib { if {$k eq "logic" && [string match "*  cell ($c) \{*" [libtext]]} { lappend out $c } }
        }
    }
    return $out
}
# the committed Liberty the re-simulation check reads
proc dmg::libtext {{corner tt_025C_3v30}} {
    variable libtexts
    if {![info exists libtexts($corner)]} {
        set f [file join $::root lib igdar__$corner.lib]
        set libtexts($corner) [expr {[file exists $f] ? [igdar::slurp $f] : ""}]
    }
    return $libtexts($corner)
}
proc dmg::short {s {n 160}} {
    set s [string map {\n " "} $s]
    return [expr {[string length $s] > $n ? "[string range $s 0 $n]..." : $s}]
}

# Plan the variants of CELL (tests/damage/plan.py) into build/damage/KIND/CELL.
# Returns a list of {variant desc extra dir}.
proc dmg::plan {kind cell {extra {}} {sub {}}} {
    variable noop
    set d [file join [top] {*}[expr {$sub eq "" ? $kind : $sub}] $cell]
    file delete -force $d
    file mkdir $d
    set src [igdar::dmg_bdir_orig $cell]
    lassign [igdar::io $cell] ins outs
    set cmd [list python3 [file join $::root tests damage plan.py] $kind $cell [file join $src $cell.gds] $d \
                 --inputs [join $ins ,] --outputs [join $outs ,]]
    lappend cmd {*}$extra
    if {$noop} { lappend cmd --noop }
    lassign [igdar::run {*}$cmd] st out
    if {$st} { error "plan.py $kind $cell: [short $out 300]" }
    set vs {}
    foreach l [split $out \n] {
        if {[lindex $l 0] ne "VARIANT"} continue
        lassign [lrange $l 1 end] name desc extra
        lappend vs [list $name $desc $extra [file join $d $name]]
    }
    return $vs
}

# The damaged copy: the built .mag copied into DIR, the variant's edit.tcl run
# by scripts/mag_cell.tcl in place of the cell's layout script, so the copy is
# extracted and written (LVS, C-only and R+C netlists, GDS, LEF) exactly as the cell.
proc dmg::build_copy {cell dir} {
    set src [igdar::dmg_bdir_orig $cell]
    file copy -force [file join $src $cell.mag] [file join $dir $cell.mag]
    if {[file exists [file join $src ${cell}_sch.spice]]} {
        file copy -force [file join $src ${cell}_sch.spice] [file join $dir ${cell}_sch.spice]
    }
    set out [igdar::magic [file join $::root scripts mag_cell.tcl] $dir \
                 [list IGDAR_CELL $cell IGDAR_LAYOUT [file join $dir edit.tcl]]]
    if {![string match "*IGDAR-OK $cell layout*" $out] || ![file exists [file join $dir $cell.gds]]} {
        error "damaged copy of $cell in $dir not built: [short [string range $out end-300 end]]"
    }
    # the R+C netlist as the layout step leaves it (each capacitance once)
    if {[file exists [file join $dir ${cell}_cap.spice]]} { igdar::pex_views $dir $cell }
}

# Run VARIANTS, each through SCRIPT (a proc name: cell dir variant extra ->
# {caught detail}); report the cell.
proc dmg::run_kind {kind cell what} {
    set vs [plan $kind $cell]
    set caught {}; set missed {}; set ctl ""
    foreach v $vs {
        lassign $v name desc extra dir
        puts "  $kind $cell $name: $desc"
        build_copy $cell $dir
        lassign [$what $cell $dir $name $extra] got det
        igdar::spit [file join $dir verdict.txt] "[expr {$got ? {caught} : {not caught}}]: $det\n"
        if {$name eq "control"} {
            set ctl [list $got $det]
        } elseif {$got} {
            lappend caught "$name $det"
        } else {
            lappend missed "$name NOT caught ($desc): $det"
        }
    }
    finish $kind $cell $caught $missed $ctl
}

# UNMET: rows for damage that was tried beyond the required variants and not caught
proc dmg::finish {kind cell caught missed ctl {notes {}} {unmet {}}} {
    set ok [expr {[llength $caught] > 0 && ![llength $missed] && [lindex $ctl 0] == 0}]
    set det {}
    if {![llength $caught] && ![llength $missed]} { lappend det "no damage could be placed in this cell" }
    foreach m $missed { lappend det $m }
    if {[llength $ctl] && [lindex $ctl 0]} {
        set det [linsert $det 0 "INCONCLUSIVE: the undamaged control copy fails the check too ([lindex $ctl 1])"]
    }
    lappend det "[llength $caught] of [expr {[llength $caught] + [llength $missed]}] caught: [join $caught {; }]"
    if {[llength $ctl] && ![lindex $ctl 0]} { lappend det "control passes" }
    foreach n $notes { lappend det "note: $n" }
    return [report $kind $cell $ok [join $det { | }] $unmet]
}

# ---------------------------------------------------------------- 1 spacing
# Magic drc(full) and the KLayout deck, the cell between taps (igdar::step_drc
# -> igdar::drc_pair). Variant "gap": each damaged layer's gap one grid step
# below its rule (li.3, poly.2: tech/rules.tcl li_sp, poly_sp, grid); each deck
# must report that rule, not just any error. Variant "at_rule": the same bumps
# stopped exactly at the rule; both decks must report nothing (its own result,
# inside-spacing-CELL). Each damaged copy must differ from the original on the
# damaged layers only, and the gap measured in its GDS must be the planned one.
# The control copy is not re-run through the (slow) decks: its GDS must equal
# the original's, whose own drc.result must PASS.
namespace eval dmg {
    # layer: GDS layer, rule table entry, the rule's name in both decks
    variable sp_layers {li1 {67/20 li_sp li.3} poly {66/20 poly_sp poly.2}}
    # The twin at the rule costs a copy and both decks (about 5 s of CPU) per
    # cell, as much again as the damage: it runs on these cells only. The decks
    # judge every cell by the same rules; these cover the kinds of place a twin
    # lands: a rail grown towards the other rail (the tap, as the fill cells),
    # li1 only (the inverter), li1 and poly between long gates (a MOS-NDR C4),
    # li1 and poly in the densest cell with inner met1 routes (the latch).
    variable twin_cells {igdar__tap_4 igdar__inv_1 igdar__ndrc4_1 igdar__drlatch_1}
}
proc dmg::gdsdiff {cell dir {gaps {}}} {
    set cmd [list python3 [file join $::root tests damage gdsdiff.py] \
                 [file join [igdar::dmg_bdir_orig $cell] $cell.gds] [file join $dir $cell.gds]]
    foreach g $gaps { lappend cmd --gap $g }
    lassign [igdar::run {*}$cmd] st out
    if {$st} { error "gdsdiff $cell: [short $out 200]" }
    return [string trim $out]
}
proc dmg::drc_variant {cell dir name extra} {
    variable sp_layers
    set gl [lmap x $extra {lindex [dict get $sp_layers $x] 0}]
    set out [gdsdiff $cell $dir $gl]
    set diff {}; set gaps [dict create]
    foreach l [split $out \n] {
        if {[lindex $l 0] eq "gap"} { dict set gaps [lindex $l 1] [lindex $l 2] } elseif {$l ne "identical"} { lappend diff {*}$l }
    }
    if {$name eq "control"} {
        lassign [igdar::read_result [file join [igdar::dmg_bdir_orig $cell] drc.result]] st det
        set same [expr {$out eq "identical"}]
        return [list [expr {!($same && $st eq "PASS")}] "GDS [expr {$same ? {identical to} : {DIFFERS from}}] the original, whose DRC is $st ($det)"]
    }
    set layers [lsort -unique [lmap {l a} $diff {set l}]]
    set want [lsort -unique $gl]
    # (the noop run checks the damage's DRC, not its geometry; a twin's pass
    # rests on its geometry, so it is measured in that run too)
    set strict [expr {!$::dmg::noop || $name eq "at_rule"}]
    if {$strict && $layers ne $want} { return [list 0 "damaged GDS differs from the original on {$layers}, planned {$want}"] }
    # the gap the copy's GDS holds, against the rule table
    set miss {}; set seen {}
    foreach layer $extra {
        lassign [dict get $sp_layers $layer] gds rname r
        set rv [igdar::rule $rname]
        set planned [expr {$name eq "gap" ? $rv - [igdar::rule grid] : $rv}]
        set got [expr {[dict exists $gaps $gds] ? [dict get $gaps $gds] : "none"}]
        set shown $got
        if {[string is double -strict $got]} { set shown [format %.3f $got] }
        lappend seen "$layer gap $shown ($r [format %.3f $rv])"
        if {![string is double -strict $got] || abs($got - $planned) > 1e-6} { lappend miss "$layer gap measured $got um, planned [format %.3f $planned]" }
    }
    if {$strict && [llength $miss]} { return [list 0 [join $miss {; }]] }
    lassign [check $cell $dir [list igdar::step_drc $cell]] ok det
    if {![regexp {magic (-?\d+) klayout (-?\d+)} $det -> nm nk]} { return [list 0 "DRC did not run: $det"] }
    if {$name eq "at_rule"} {
        # "caught" here means: the step passed, as it must at the rule
        return [list $ok "[join $seen {, }]: DRC [expr {$ok ? {passes} : {FAILS}}] (magic $nm, klayout $nk[expr {$ok ? {} : [short $det 160]}])"]
    }
    set d [file join $dir drc]
    set mlog [igdar::slurp [file join $d mag_place_drc.log]]
    set mwhy ""
    regexp {IGDAR-DRC-WHY ([^\n]*)} $mlog -> mwhy
    set kcats {}
    set rdb [file join $d ${cell}_in_taps.lyrdb]
    if {[file exists $rdb]} {
        foreach {- c} [regexp -all -inline {<item>\s*<tags[^>]*>(?:[^<]*</tags>)?\s*<category>([^<]*)</category>} [igdar::slurp $rdb]] {
            lappend kcats [string trim $c ']
        }
    }
    set rules {}
    foreach layer $extra {
        set r [lindex [dict get $sp_layers $layer] 2]
        lappend rules $r
        if {![string match "*($r)*" $mwhy]} { lappend miss "magic does not report $r" }
        if {$r ni $kcats} { lappend miss "klayout does not report $r" }
    }
    set got [expr {!$ok && $nm > 0 && $nk > 0 && ![llength $miss]}]
    set kc [lsort -unique $kcats]
    set txt "[join $seen {, }]: caught by magic DRC ($nm: [short $mwhy 80]) and klayout ($nk: [join $kc {, }]), rules [join $rules {, }] in both"
    if {!$got} { set txt "[join $seen {, }]: magic $nm, klayout $nk; [join $miss {; }]" }
    return [list $got $txt]
}
# The spacing variants of CELL: damage-spacing-CELL (gap caught, control passes)
# and, for the twin cells, inside-spacing-CELL (at_rule passes both decks)
proc dmg::spacing {cell} {
    variable sp_layers
    variable twin_cells
    set rl {}
    dict for {l v} $sp_layers { lappend rl $l=[igdar::rule [lindex $v 1]] }
    set vs [plan spacing $cell [list --rules [join $rl ,] --grid [igdar::rule grid] --bump [igdar::rule li_w]]]
    set caught {}; set missed {}; set ctl ""; set inside {}
    foreach v $vs {
        lassign $v name desc extra dir
        if {$name eq "at_rule" && $cell ni $twin_cells} continue
        puts "  spacing $cell $name: $desc"
        build_copy $cell $dir
        lassign [drc_variant $cell $dir $name $extra] got det
        igdar::spit [file join $dir verdict.txt] "[expr {$got ? {as it must} : {NOT as it must}}]: $det\n"
        switch $name {
            control { set ctl [list $got $det] }
            at_rule { set inside [list $got $det] }
            default { if {$got} { lappend caught "$name $det" } else { lappend missed "$name NOT caught ($desc): $det" } }
        }
    }
    finish spacing $cell $caught $missed $ctl
    if {$cell ni $twin_cells} return
    if {![llength $inside]} { set inside [list 0 "no twin at the rule could be placed in this cell"] }
    lassign $inside ok det
    report spacing $cell $ok "at the rule: $det" {} inside
}

# ---------------------------------------------------------------- 2 contact
proc dmg::lvs_variant {cell dir name extra} {
    lassign [check $cell $dir [list igdar::step_lvs $cell]] ok det
    return [list [expr {!$ok}] [expr {$ok ? "LVS $det" : "caught by LVS ($det)"}]]
}

# ---------------------------------------------------------------- 3 swap, cut
# Per cell: the damaged copies and their LVS; the function check of every copy
# of every cell runs afterwards in one deck per corner (funcsim).
proc dmg::prep_variant {cell dir name extra} {
    lassign [check $cell $dir [list igdar::step_lvs $cell]] ok det
    igdar::spit [file join $dir lvs.verdict] [list $ok $det]
    return [list [expr {!$ok}] "LVS $det"]
}
# Two inputs are only worth swapping when the circuit tells them apart: netgen
# compares the schematic with itself, the two nets' names exchanged; if that
# matches (e.g. the symmetric inputs of a C-element), the first input is
# swapped with the output instead.
proc dmg::swap_pair {cell} {
    lassign [igdar::io $cell] ins outs
    if {[llength $ins] < 2} { return [list [lindex $ins 0] [lindex $outs 0] "one input"] }
    lassign [lrange $ins 0 1] a b
    set sch [file join [igdar::dmg_bdir_orig $cell] ${cell}_sch.spice]
    set d [file join [top] swap]
    file mkdir $d
    set s [igdar::slurp $sch]
    set s [regsub -all "\\m$a\\M" $s IGDAR_TMP]
    set s [regsub -all "\\m$b\\M" $s $a]
    set s [regsub -all {\mIGDAR_TMP\M} $s $b]
    set f [file join $d ${cell}_sch_${a}${b}.spice]
    igdar::spit $f $s
    set rep [file join $d ${cell}_sch_${a}${b}.lvs]
    file delete $rep
    lassign [igdar::run netgen -batch lvs "$sch $cell" "$f $cell" [igdar::pdkfile libs.tech/netgen/sky130A_setup.tcl] $rep] st out
    lassign [igdar::lvs_verdict $rep $out] same
    if {$same} { return [list $a [lindex $outs 0] "$a and $b are interchangeable in the schematic"] }
    return [list $a $b "$a and $b are not interchangeable in the schematic"]
}

proc dmg::prep {kind cell} {
    set why ""
    if {$kind eq "swap"} {
        lassign [swap_pair $cell] a b why
        set vs [plan $kind $cell [list --swap $a,$b]]
    } else {
        set vs [plan $kind $cell]
    }
    set n 0
    foreach v $vs {
        lassign $v name desc extra dir
        if {$why ne "" && $name ne "control"} {
            append desc " ($why)"
            igdar::spit [file join $dir desc.txt] $desc\n
        }
        puts "  $kind $cell $name: $desc"
        build_copy $cell $dir
        prep_variant $cell $dir $name $extra
        incr n
    }
    igdar::spit [file join [top] $kind $cell.prep] "$n variants\n"
}

proc dmg::funcsim {corner} {
    variable alias
    set names {}
    set jobs {}
    foreach kind {swap cut} {
        foreach cell [applies $kind] {
            set cd [file join [top] $kind $cell]
            if {![file exists $cd.prep]} {
                report $kind $cell 0 "damaged copies missing (run: damage.tcl $kind $cell)"
                continue
            }
            foreach dir [lsort [glob -nocomplain -type d -directory $cd *]] {
                set name [file tail $dir]
                if {![file exists [file join $dir lvs.verdict]]} continue
                # the copy under its own subckt name, so all copies share a deck
                set a [string map {- _} "${cell}__${kind}_$name"]
                if {$kind eq "cut" && $name eq "control" && [dict exists $alias ${cell}__swap_control]} {
                    # the undamaged copy is simulated once for both kinds
                    lappend jobs [list $kind $cell $name $dir ${cell}__swap_control]
                    continue
                }
                foreach f {pex sch} {
                    set s [igdar::slurp [file join $dir ${cell}_$f.spice]]
                    regsub -line "^\\.subckt $cell " $s ".subckt $a " s
                    igdar::spit [file join $dir ${a}_$f.spice] $s
                }
                dict set alias $a $cell
                dict set ::igdar::cells $a [dict get $::igdar::cells $cell]
                dict set ::dmg::redirect $a $dir
                lappend names $a
                lappend jobs [list $kind $cell $name $dir $a]
            }
        }
    }
    # one deck per bench duration: the models load once per deck, and a short
    # combinational bench is not stepped through a long sequential one (one
    # deck for all took 4.6 min here, one per duration 65 s; a stiff long deck
    # grows faster than linearly with the copies in it)
    set groups [dict create]
    foreach a $names {
        lassign [igdar::io $a] ins outs
        dict lappend groups [expr {[llength [igdar::vectors $a $ins]] * [igdar::cell $a period]}] $a
    }
    set res [dict create]
    set k 0
    foreach dur [lsort -real [dict keys $groups]] {
        set c [corner $corner [expr {$k ? "dmg${k}_" : "dmg_"}]]
        set t0 [clock milliseconds]
        set res [dict merge $res [igdar::sim_corner $c [dict get $groups $dur]]]
        puts "  funcsim deck $c: [llength [dict get $groups $dur]] copies, $dur ns, [expr {([clock milliseconds] - $t0) / 1000.0}] s"
        incr k
    }
    set by [dict create]
    foreach j $jobs {
        lassign $j kind cell name dir a
        lassign [igdar::slurp [file join $dir lvs.verdict]] lok ldet
        lassign [expr {[dict exists $res $a] ? [dict get $res $a] : {0 {not simulated}}}] sok sdet
        set by_ [list]
        if {!$lok} { lappend by_ "LVS ($ldet)" }
        if {!$sok} { lappend by_ "function check $corner ([short $sdet 90])" }
        set got [expr {[llength $by_] > 0}]
        if {$got} {
            set txt "caught by [join $by_ { and }]"
            if {$lok} { append txt ", LVS matches" }
            if {$sok} { append txt ", function check passes" }
        } else {
            set txt "LVS $ldet, function check $sdet"
        }
        puts "  $kind $cell $name: [expr {$got ? {caught} : {not caught}}]: $txt"
        igdar::spit [file join $dir verdict.txt] "[expr {$got ? {caught} : {not caught}}]: $txt\n"
        dict lappend by [list $kind $cell] [list $name $got $txt [string trim [igdar::slurp [file join $dir desc.txt]]]]
    }
    dict for {kc vs} $by {
        lassign $kc kind cell
        set caught {}; set missed {}; set ctl ""
        foreach v $vs {
            lassign $v name got txt desc
            if {$name eq "control"} { set ctl [list $got $txt]
            } elseif {$got} { lappend caught "$name $txt"
            } else { lappend missed "$name NOT caught ($desc): $txt" }
        }
        finish $kind $cell $caught $missed $ctl
    }
}

# ---------------------------------------------------------------- 4 LEF
# Results: damage-lef-CELL (every moved pin caught, the control passes) and
# inside-lef-CELL (every pin moved by 0 nm passes: the twins of the one-grid-
# step moves, so the check's limit is the shape's edge itself).
proc dmg::lef {cell} {
    variable noop
    set d [file join [top] lef $cell]
    file delete -force $d
    file mkdir $d
    set src [igdar::dmg_bdir_orig $cell]
    set cmd [list python3 [file join $::root tests damage lef_damage.py] [file join $src $cell.lef] [file join $src $cell.gds] $d \
                 --grid [igdar::rule grid]]
    if {$noop} { lappend cmd --noop }
    lassign [igdar::run {*}$cmd] st out
    if {$st} { error "lef_damage.py $cell: [short $out 300]" }
    set caught {}; set missed {}; set ctl ""; set notes {}
    set inside {}; set iok 1; set nudged 0
    foreach l [split $out \n] {
        if {[lindex $l 0] ne "VARIANT"} continue
        lassign [lrange $l 1 end] name rc desc first
        puts "  lef $cell $name: $desc -> exit $rc: $first"
        if {$name eq "control"} { set ctl [list [expr {$rc != 0}] $first]; continue }
        if {[string match zero_* $name]} {
            if {$rc != 0} { set iok 0 }
            lappend inside "$name [expr {$rc == 0 ? {passes} : "FAILS (exit $rc: [short $first 70])"}]"
            continue
        }
        if {[string match nudge_* $name] && $rc == -1} { lappend notes $desc; continue }
        if {[string match nudge_* $name]} { incr nudged }
        # a rect put on another net's shape must be caught by the net test
        set got [expr {$rc == 1 && (![string match onto_* $name] || [string match "*is on net*" $first])}]
        if {$got} { lappend caught "$name caught by lefcheck.py ([short $first 70])" } else { lappend missed "$name NOT caught ($desc): exit $rc $first" }
    }
    if {!$nudged} { lappend missed "no pin could be moved one grid step off its shape" }
    finish lef $cell $caught $missed $ctl $notes
    if {![llength $inside]} { set iok 0; lappend inside "no pin moved by 0 nm" }
    if {$noop} { set iok 0; lappend inside "(noop run: nothing rewritten)" }
    report lef $cell $iok "pins moved by 0 nm, each the twin of a one-grid-step move: [join $inside {; }]" {} inside
}

# ---------------------------------------------------------------- 5 Liberty
# In a copy of lib/igdar__CORNER.lib one value of one cell changed;
# igdar::step_resim on the copy must fail and name that cell and table. The
# values changed are the ones the re-simulation compares (timing group 0,
# slew 2, load 2):
#   rise_2_2      cell_rise halved (the specification, section 9: a delay halved)
#   rise_10.5     cell_rise 10.5 % above the re-simulated value  } just past the
#   fall_10.5     cell_fall 10.5 % below it                      } 10 % limit
# and, just inside it, copies that must PASS like the unchanged control:
#   rise_9.5      cell_rise 9.5 % above the re-simulated value
#   fall_9.5      cell_fall 9.5 % below it
# (the re-simulated value is the one step_resim compares, from the one
# re-simulation all copies share). The same halving at slew 0 / load 0 is also
# tried and reported as it comes out.
# KIND (cell_rise, cell_fall) of timing group 0 of CELL at SI/LI set by NEWFN
# (a lambda of the old value); returns {libtext old new}
proc dmg::lib_entry {libtext cell kind si li newfn} {
    set a [string first "  cell ($cell) \{" $libtext]
    if {$a < 0} { error "cell $cell not in the Liberty" }
    set t [string first "timing () " $libtext $a]
    set r [string first "$kind (" $libtext $t]
    set v [string first "values (" $libtext $r]
    set e [string first ");" $libtext $v]
    set vals [string range $libtext [expr {$v + 8}] [expr {$e - 1}]]
    set rows [regexp -all -inline {"[^"]*"} $vals]
    set row [split [string trim [lindex $rows $si] {"}] ,]
    set old [string trim [lindex $row $li]]
    set new [format %.5f [apply $newfn $old]]
    lset row $li " $new"
    set row [string trimleft [join $row ,]]
    set k [string first [lindex $rows $si] $libtext $v]
    set libtext [string replace $libtext $k [expr {$k + [string length [lindex $rows $si]] - 1}] "\"$row\""]
    return [list $libtext $old $new]
}
proc dmg::halve {libtext cell si li} { return [lib_entry $libtext $cell cell_rise $si $li {x {expr {$x / 2.0}}}] }
# the re-simulated value of CELL's KIND at slew 2 / load 2 (step_resim's own
# run, from the cache all copies share)
proc dmg::resim_value {cell kind} {
    foreach k [array names ::dmg::simcache] {
        if {[dict exists $::dmg::simcache($k) $cell arc 0 $kind 2 2]} { return [dict get $::dmg::simcache($k) $cell arc 0 $kind 2 2] }
    }
    error "no re-simulated $kind of $cell (the control copy's check runs first)"
}

# Cells: the logic cells the committed Liberty holds (a cell not yet in it has
# nothing to damage; the real resim check reports it).  The re-simulation sees
# the same cells (igdar::order restricted to them), and runs once for all copies.
proc dmg::lib {corner {libfile {}}} {
    variable noop
    variable libtexts
    if {$libfile eq ""} { set libfile [file join $::root lib igdar__$corner.lib] }
    set libfile [file normalize $libfile]
    set libtexts($corner) [igdar::slurp $libfile]
    set lt [libtext $corner]
    set c [corner $corner]
    set cells [applies lib]
    set tol [igdar::spec resim_tol]
    set ::igdar::order [lmap x $::igdar::order {expr {[igdar::cell $x kind] ne "logic" || $x in $cells ? $x : [continue]}}]
    foreach cell $cells {
        set d [file join [top] lib $cell]
        file delete -force $d
        set caught {}; set missed {}; set ctl ""; set notes {}; set unmet {}
        # name kind si li factor (of the re-simulated value; "" halving the table's)
        # must (caught / pass / note)
        foreach {name kind si li factor must} [list \
                control   cell_rise - - - pass \
                rise_2_2  cell_rise 2 2 {} caught \
                rise_10.5 cell_rise 2 2 [expr {1 + $tol + 0.005}] caught \
                fall_10.5 cell_fall 2 2 [expr {1 - $tol - 0.005}] caught \
                rise_9.5  cell_rise 2 2 [expr {1 + $tol - 0.005}] pass \
                fall_9.5  cell_fall 2 2 [expr {1 - $tol + 0.005}] pass \
                rise_0_0  cell_rise 0 0 {} note] {
            set vd [file join $d $name]
            file mkdir $vd
            set copy [file join $vd [file tail $libfile]]
            if {$name eq "control" || $noop} {
                set txt $lt; set desc "unchanged"
            } elseif {$factor eq ""} {
                lassign [halve $lt $cell $si $li] txt old new
                set desc "$cell $kind (timing 0, slew $si, load $li) $old -> $new ns"
            } else {
                set rv [resim_value $cell $kind]
                lassign [lib_entry $lt $cell $kind $si $li [list x [list expr "$rv * $factor"]]] txt old new
                set desc "$cell $kind (timing 0, slew $si, load $li) $old -> $new ns, [format %+.1f [expr {100 * ($factor - 1)}]] % of the re-simulated [format %.5f $rv] ns"
            }
            if {$name ne "control" && !$noop && [igdar::char::lib_value $txt $cell 0 $kind $si $li] ne $new} { error "changing $cell $kind did not take" }
            igdar::spit $copy $txt
            igdar::spit [file join $vd desc.txt] $desc\n
            puts "  lib $cell $name: $desc"
            lassign [check {} $vd [list igdar::step_resim $c $copy]] ok det
            set got [expr {!$ok && [string match "*$cell $kind*" $det]}]
            igdar::spit [file join $vd verdict.txt] "[expr {$got ? {caught} : {not caught}}]: $det\n"
            if {$name eq "control"} {
                set ctl [list [expr {!$ok}] $det]
            } elseif {$must eq "pass"} {
                # just inside the limit: the copy must pass, as the control does
                if {!$ok} {
                    lappend missed "$name FAILED the check, inside the [format %g [expr {100 * $tol}]] % limit ($desc): [short $det 90]"
                } else {
                    lappend notes "$name inside the limit passes"
                }
            } elseif {$must eq "note"} {
                # outside the re-simulated point: not required by the check as it
                # stands, so a miss is an UNMET row (a halved delay is caught: the
                # specification, section 9)
                lappend notes "halving slew 0/load 0 instead: [expr {$got ? {caught} : {NOT caught (UNMET)}}]"
                if {!$got} {
                    lappend unmet [igdar::row "damage not caught" "lib $cell cell_rise slew 0 load 0 halved ([file tail $libfile])" \
                                       "passes the re-simulation (it compares timing 0, slew 2, load 2 only)" "every Liberty delay halved is caught ([igdar::spec_cite damage_kinds])"]
                }
            } elseif {$got} {
                lappend caught "$name caught by resim ([short $det 90])"
            } else {
                lappend missed "$name NOT caught ($desc): $det"
            }
        }
        if {$noop} { set notes {}; set unmet {} }
        finish lib $cell $caught $missed $ctl $notes $unmet
    }
}

# ---------------------------------------------------------------- main
proc dmg::main {argv} {
    variable noop
    if {[lindex $argv 0] eq "--noop"} { set noop 1; set argv [lrange $argv 1 end] }
    igdar::env_check
    igdar::load_registry
    lassign $argv kind arg
    if {$kind eq "list"} {
        puts [join [applies $arg] \n]; return
    }
    if {$kind in {spacing contact swap cut lef} && $arg ni [applies $kind]} {
        igdar::die "damage $kind does not apply to '$arg' (cells: [applies $kind])"
    }
    if {[catch {
        switch -- $kind {
            spacing { spacing $arg }
            contact { run_kind contact $arg dmg::lvs_variant }
            swap - cut { prep $kind $arg }
            funcsim { funcsim $arg }
            lef     { lef $arg }
            lib     { lib $arg {*}[lrange $argv 2 2] }
            default { igdar::die "unknown damage kind '$kind'" }
        }
    } err]} {
        # a crash is a failed test, with its reason in the result
        set cells [expr {$kind in {funcsim lib} ? [applies [expr {$kind eq "lib" ? "lib" : "swap"}]] : [list $arg]}]
        set kinds [expr {$kind eq "funcsim" ? {swap cut} : [list $kind]}]
        foreach k $kinds { foreach c $cells { report $k $c 0 "damage test crashed: [short $err 300]" } }
        if {$kind eq "lef" || ($kind eq "spacing" && $arg in $::dmg::twin_cells)} { report $kind $arg 0 "damage test crashed: [short $err 300]" {} inside }
        puts stderr $::errorInfo
    }
}
dmg::main $argv
