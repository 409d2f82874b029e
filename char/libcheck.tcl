# Checks and reports over the committed Liberty: one arc per cell re-simulated
# (igdar::step_resim), the hvl comparison, the characterisation benchmark.
# Kept apart from liberty.tcl so that editing them does not re-characterise.

# Re-simulate one arc per cell from scratch (a fresh deck, all cells in it)
# and compare with the committed Liberty: within the spec's resim_tol (10 %) or
# the check fails.
proc igdar::char::lib_value {libtext cell ai kind si li} {
    set a [string first "  cell ($cell) \{" $libtext]
    if {$a < 0} { error "cell $cell not in Liberty" }
    set b [string first "\n  cell (" $libtext [expr {$a + 10}]]
    if {$b < 0} { set b [string length $libtext] }
    set body [string range $libtext $a $b]
    set grp [expr {[string match *power $kind] ? "internal_power" : "timing"}]
    set timings [regexp -all -inline -indices "$grp \\(\\) " $body]
    # delay groups only: a latch's data pins also hold setup/hold groups
    set starts [lmap m $timings {lindex $m 0}]
    set keep {}
    foreach a $starts b [lrange [concat $starts [string length $body]] 1 end] {
        if {$grp ne "timing" || ![string match "*_constraint (*" [string range $body $a $b]]} { lappend keep [list $a] }
    }
    set pos [lindex $keep $ai 0]
    if {$pos eq ""} { error "$cell has no timing group $ai" }
    set re "$kind "
    append re {\(igdar_(?:tbl|pwr)(?:_weak)?\) \{\s*values \(([^;]*)\);}
    if {![regexp -start $pos $re $body -> vals]} {
        error "$cell: no $kind table"
    }
    set rows [regexp -all -inline {"[^"]*"} $vals]
    set row [split [string trim [lindex $rows $si] {"}] ,]
    return [string trim [lindex $row $li]]
}

proc igdar::step_resim {corner libfile} {
    if {![file exists $libfile]} { return [result resim $corner 0 "no Liberty $libfile"] }
    set lt [igdar::slurp $libfile]
    set names {}
    set only {}
    foreach c $igdar::order {
        if {[igdar::cell $c kind] ne "logic"} continue
        lappend names $c
        lappend only [list $c 0 2 2]
    }
    # one deck per drive class: the weak (MOS-NDR) cells use their own loads
    set res [dict create]
    foreach weak {0 1} {
        set grp {}; set gonly {}
        foreach c $names o $only { if {([igdar::cell $c seq] eq "ndr") == $weak} { lappend grp $c; lappend gonly $o } }
        if {![llength $grp]} continue
        if {[catch {set res [dict merge $res [char::run_corner $corner $grp $gonly]]} err]} { return [result resim $corner 0 $err] }
    }
    set bad {}
    set worst 0.0
    set tol [spec resim_tol]
    foreach c $names {
        foreach k {cell_rise cell_fall} {
            set new [dict get $res $c arc 0 $k 2 2]
            if {[catch {set old [char::lib_value $lt $c 0 $k 2 2]} err]} { lappend bad $err; continue }
            set dev [expr {abs($new - $old) / max(abs($new), 1e-6)}]
            set worst [expr {max($worst, $dev)}]
            if {$dev > $tol} { lappend bad "$c $k table [format %.4f $old] ns, re-simulated [format %.4f $new] ns" }
        }
    }
    set ok [expr {![llength $bad]}]
    return [result resim $corner-[file tail $libfile] $ok [expr {$ok ? "[llength $names] cells, worst deviation [format %.1f [expr {100*$worst}]] % (limit [format %g [expr {100*$tol}]] %)" : [join [lrange $bad 0 3] {; }]}]]
}

# -------------------------------------------------------------- hvl comparison
# Full table of KIND in timing/internal_power group AI of CELL.
proc igdar::char::lib_table {libtext cell ai kind} {
    set rows {}
    for {set si 0} {$si < [llength $igdar::char::slews]} {incr si} {
        set r {}
        for {set li 0} {$li < [llength $igdar::char::loads]} {incr li} {
            lappend r [lib_value $libtext $cell $ai $kind $si $li]
        }
        lappend rows $r
    }
    return $rows
}

# Bilinear interpolation (linear extrapolation at the edges) in a table.
proc igdar::char::interp {rows s l} {
    variable slews
    variable loads
    proc seg {xs x} {
        set n [llength $xs]
        for {set k 0} {$k < $n - 2} {incr k} { if {$x <= [lindex $xs [expr {$k+1}]]} break }
        set a [lindex $xs $k]; set b [lindex $xs [expr {$k+1}]]
        return [list $k [expr {($x - $a) / ($b - $a)}]]
    }
    lassign [seg $slews $s] i u
    lassign [seg $loads $l] j v
    set f00 [lindex $rows $i $j]; set f01 [lindex $rows $i [expr {$j+1}]]
    set f10 [lindex $rows [expr {$i+1}] $j]; set f11 [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    return [expr {(1-$u)*(1-$v)*$f00 + (1-$u)*$v*$f01 + $u*(1-$v)*$f10 + $u*$v*$f11}]
}

# Arc index of related pin P in CELL's Liberty text (timing groups in order).
proc igdar::char::arc_index {libtext cell p} {
    set a [string first "  cell ($cell) \{" $libtext]
    set b [string first "\n  cell (" $libtext [expr {$a + 10}]]
    if {$b < 0} { set b [string length $libtext] }
    set body [string range $libtext $a $b]
    set k 0
    foreach {m pin} [regexp -all -inline {timing \(\) \{\s*related_pin : "([^"]+)"} $body] {
        if {$pin eq $p} { return $k }
        incr k
    }
    return -1
}

proc igdar::step_compare_hvl {} {
    set f [igdar::hvl_anchor]
    if {![file exists $f]} { die "compare: anchor file not found: $f" }
    set rows [lrange [split [string trim [igdar::slurp $f]] \n] 1 end]
    set t "# Igdar against sky130_fd_sc_hvl\n\nGenerated by \`make compare\` from lib/ and\n"
    append t "tests/fixtures/sky130_fd_sc_hvl_anchor.csv (copied from the team's shared anchors); do not edit. Ours is interpolated in our\n"
    append t "NLDM tables at the anchor's point (input slew 0.216 ns, the anchor's load). Ratios are\n"
    append t "ours / hvl: area and delay want <= 1 and <= 0.9. Energy: internal rise + fall energy\n"
    append t "(pJ) per output cycle, each library's own convention.\n\n"
    # our corners compared: the typical and slow function-sim corners of the 3.3 V
    # supply, each against the anchor's corner of the same process and temperature
    set ours [dict create]
    foreach k $igdar::simcorners {
        if {[igdar::corner_supply $k] ne "3v3"} continue
        set c [dict get $igdar::corners $k]
        dict set ours "[dict get $c lib] [dict get $c temp]" $k
    }
    set sup [dict get [igdar::spec supplies] 3v3]
    set pairs [dict create]
    foreach r $rows {
        set hk [lindex [split $r ,] 5]
        if {![regexp {^([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)$} $hk -> hl neg ht v1 v2]} continue
        set ht [expr {($neg eq "n" ? -1 : 1) * [scan $ht %d]}]
        if {![dict exists $ours "$hl $ht"]} continue
        set k [dict get $ours "$hl $ht"]
        set hv [expr {[scan $v1 %d] + [scan $v2 %d] / 100.0}]
        set ov [dict get $igdar::corners $k vdd]
        # the same supply class: within the supply's tolerance of ours
        if {abs($hv - $ov) > [dict get $sup nom] * [dict get $sup tol]} continue
        dict set pairs $hk [list $k $ov $hv]
    }
    dict for {hk x} $pairs {
        lassign $x k ov hv
        if {abs($hv - $ov) > 1e-6} {
            append t "Our corner $k is at [format %.2f $ov] V, the specification's [expr {$ov < $hv ? {low} : {high}}] supply ([format %g [dict get $sup nom]] V [expr {$ov < $hv ? {-} : {+}}] [format %g [expr {100 * [dict get $sup tol]}]] %,\n"
            append t "section 6); hvl publishes that process and temperature at [format %.2f $hv] V ($hk). Its rows compare ours\n"
            append t "at [format %.2f $ov] V with hvl at [format %.2f $hv] V.\n\n"
        }
    }
    append t "| cell | hvl | corner (ours / hvl) | arc | load pF | area ratio | rise ns (ours/hvl) | fall ns (ours/hvl) | rise ratio | fall ratio | energy pJ (ours/hvl) |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
    set n 0
    set libs [dict create]
    foreach c $igdar::order {
        set hv [igdar::cell $c hvl]
        if {$hv eq ""} continue
        lassign [igdar::cell_size $c] w h
        set area [expr {$w * $h}]
        foreach r $rows {
            set x [split $r ,]
            lassign $x cell - - - harea corner - arc - slew load rise fall rp fp
            if {$cell ne $hv || ![dict exists $pairs $corner]} continue
            if {$harea eq ""} continue
            set hcorner $corner
            set corner [lindex [dict get $pairs $hcorner] 0]
            set cname [expr {$corner eq $hcorner ? $corner : "$corner / $hcorner"}]
            set ar [format %.2f [expr {$area / $harea}]]
            if {$arc eq ""} {
                append t "| $c | $hv | $cname | - | - | $ar | - | - | - | - | - |\n"
                continue
            }
            if {![dict exists $libs $corner]} {
                dict set libs $corner [igdar::slurp [file join $::root lib igdar__$corner.lib]]
            }
            set lt [dict get $libs $corner]
            lassign [split $arc >] p
            set p [string trimright $p -]
            set ai [char::arc_index $lt $c $p]
            if {$ai < 0} { append t "| $c | $hv | $cname | $arc | $load | $ar | no arc | | | | |\n"; continue }
            set vals {}
            foreach k {cell_rise cell_fall rise_power fall_power} {
                if {[catch {dict set vals $k [char::interp [char::lib_table $lt $c $ai $k] $slew $load]}]} { dict set vals $k "" }
            }
            set or [dict get $vals cell_rise]; set of [dict get $vals cell_fall]
            set oe [expr {[dict get $vals rise_power] + [dict get $vals fall_power]}]
            set he [expr {$rp + $fp}]
            append t [format "| %s | %s | %s | %s | %.4f | %s | %.3f / %.3f | %.3f / %.3f | %.2f | %.2f | %.3f / %.3f |\n" \
                $c $hv $cname $arc $load $ar $or $rise $of $fall [expr {$or/$rise}] [expr {$of/$fall}] $oe $he]
            incr n
        }
    }
    if {!$n} { die "compare: no arc of the anchor matched a cell of lib/ (reports/compare_hvl.md left as it was)" }
    igdar::spit [file join $::root reports compare_hvl.md] $t
    puts "IGDAR compare written: $n arcs compared, reports/compare_hvl.md"
}

# Benchmark report: seconds per cell deck, per corner, from the .dat files.
proc igdar::step_char_bench {corners} {
    set t "# Characterisation benchmark\n\nGenerated by \`make views\` from build/char/*/*.dat; regenerated on every run.\n"
    append t "Seconds of wall time per cell deck (Tcl + ngspice, one deck per cell and corner,\n"
    append t "models loaded once per deck), decks run in parallel by make on [exec nproc] cores.\n\n"
    append t "| cell | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    set tot [dict create]
    foreach c $igdar::order {
        if {[igdar::cell $c kind] ni {logic tie}} continue
        set row "| $c |"
        foreach k $corners {
            set f [file join $::root build char $k $c.dat]
            set s [expr {[file exists $f] ? [lindex [igdar::slurp $f] 1] : 0}]
            if {![dict exists $tot $k]} { dict set tot $k 0.0 }
            dict set tot $k [expr {[dict get $tot $k] + $s}]
            append row " [format %.1f $s] |"
        }
        append t "$row\n"
    }
    append t "| **sum** |"
    foreach k $corners { append t " [format %.0f [dict get $tot $k]] |" }
    append t "\n"
    file mkdir [file join $::root build reports]
    igdar::spit [file join $::root build reports char_benchmark.md] $t
    puts "IGDAR bench written: build/reports/char_benchmark.md"
}
