#!/usr/bin/env tclsh
# The planted cases of the Liberty check (gate libverify, tests/gates.tcl).
# Each case writes a Liberty copy under build/gatecases/libverify/ (the
# library's header and one cell) with one planted change and runs the real
# check (lv::check, tests/libverify.tcl) on it, selected to the entries the
# change touches; the check prints its verdict line.
#   tclsh tests/cases/libverify/plant.tcl CASE
#   tclsh tests/cases/libverify/plant.tcl excerpt LIBFILE CELL   (header + cell, to stdout)
# Values set relative to the bench read the real run's report
# (build/libverify/tt_025C_3v30/CELL/report.txt, the bench is deterministic), so
# "x1.105" is 10.5 % above what the check measures, whatever lib/ holds. The
# old_* cases read tests/cases/libverify/old_*.lib: cells cut out of the
# Liberty as committed before its characteriser was corrected, whose entries a
# separate bench found wrong.
set here [file dirname [file normalize [info script]]]
set ::argv0 plant
source [file join $here .. .. libverify.tcl]

set corner tt_025C_3v30
# CASE -> {cell kind args only}
#   bench KEY F       the entry KEY := the bench's value x F
#   table PIN R TB OP the whole table TB of PIN's group from R: x2 | minload
#   swap PIN R SI,LI  cell_rise <-> cell_fall and rise_ <-> fall_transition := the
#                     bench's other edge (unswapped: each its own)
#   attr PIN R ATTR V an attribute of PIN's group from R (R "": of the pin)
#   lib ATTR V        a library attribute
#   cap PIN F|best    capacitance := the worst state x F, or the best state
#   cons KEY K        a constraint := bench + K x its tolerance
#   maxtr PIN R TB F  TB's largest-index entry := max_transition x F
#   old FILE          a committed old excerpt, as it is
set cases {
    delay_x1.105     {igdar__inv_1 bench {{Y<-A combinational cell_rise 2,2} 1.105} {{Y<-A combinational cell_rise 2,2}}}
    delay_x1.095     {igdar__inv_1 bench {{Y<-A combinational cell_rise 2,2} 1.095} {{Y<-A combinational cell_rise 2,2}}}
    delay_x0.895     {igdar__inv_1 bench {{Y<-A combinational cell_fall 2,2} 0.895} {{Y<-A combinational cell_fall 2,2}}}
    delay_x0.905     {igdar__inv_1 bench {{Y<-A combinational cell_fall 2,2} 0.905} {{Y<-A combinational cell_fall 2,2}}}
    tran_x1.16       {igdar__inv_1 bench {{Y<-A combinational rise_transition 2,2} 1.16} {{Y<-A combinational rise_transition 2,2}}}
    tran_x1.145      {igdar__inv_1 bench {{Y<-A combinational rise_transition 2,2} 1.145} {{Y<-A combinational rise_transition 2,2}}}
    tran_x0.84       {igdar__inv_1 bench {{Y<-A combinational fall_transition 2,2} 0.84} {{Y<-A combinational fall_transition 2,2}}}
    tran_x0.855      {igdar__inv_1 bench {{Y<-A combinational fall_transition 2,2} 0.855} {{Y<-A combinational fall_transition 2,2}}}
    factor2          {igdar__inv_1 table {Y A cell_rise x2} {{Y<-A combinational cell_rise 2,2}}}
    min_for_max      {igdar__inv_1 table {Y A cell_fall minload} {{Y<-A combinational cell_fall 4,4}}}
    swapped          {igdar__buf_2 swap {X A 4,4 1} {{X<-A combinational * 4,4}}}
    unswapped        {igdar__buf_2 swap {X A 4,4 0} {{X<-A combinational * 4,4}}}
    sense_positive   {igdar__inv_1 attr {Y A timing_sense positive_unate} {{Y<-A combinational sense}}}
    sense_as_is      {igdar__inv_1 attr {Y A timing_sense negative_unate} {{Y<-A combinational sense}}}
    related_B        {igdar__nand2_1 attr {Y A related_pin "\"B\""} {{Y related_pin}}}
    related_as_is    {igdar__nand2_1 attr {Y A related_pin "\"A\""} {{Y related_pin}}}
    function_nor     {igdar__nand2_1 attr {Y "" function "\"!(A|B)\""} {function}}
    function_as_is   {igdar__nand2_1 attr {Y "" function "\"!(A&B)\""} {function}}
    cap_state_min    {igdar__nand2_1 cap {A best} {{cap A capacitance}}}
    cap_x1.105       {igdar__nand2_1 cap {A 1.105} {{cap A capacitance}}}
    cap_x1.095       {igdar__nand2_1 cap {A 1.095} {{cap A capacitance}}}
    cap_x0.905       {igdar__nand2_1 cap {A 0.905} {{cap A capacitance}}}
    cap_x0.915       {igdar__nand2_1 cap {A 0.915} {{cap A capacitance}}}
    setup_past       {igdar__drlatch_1 cons {{DT setup_falling<-EN rise_constraint 0.05,0.05} 1.05} {{DT setup_falling<-EN rise_constraint 0.05,0.05}}}
    setup_inside     {igdar__drlatch_1 cons {{DT setup_falling<-EN rise_constraint 0.05,0.05} 0.95} {{DT setup_falling<-EN rise_constraint 0.05,0.05}}}
    hold_past        {igdar__drlatch_1 cons {{DT hold_falling<-EN fall_constraint 0.05,0.05} -1.05} {{DT hold_falling<-EN fall_constraint 0.05,0.05}}}
    hold_inside      {igdar__drlatch_1 cons {{DT hold_falling<-EN fall_constraint 0.05,0.05} -0.95} {{DT hold_falling<-EN fall_constraint 0.05,0.05}}}
    maxtr_past       {igdar__inv_1 maxtr {Y A rise_transition 1.05} {{Y max_transition}}}
    maxtr_inside     {igdar__inv_1 maxtr {Y A rise_transition 0.95} {{Y max_transition}}}
    threshold_85     {igdar__ndrc2_1 lib {slew_upper_threshold_pct_rise 85.0} {{Y<-A combinational rise_transition 2,2}}}
    old_ndrc4_rise_transition {igdar__ndrc4_1 old old_ndrc4_tt.lib {{Y<-A combinational rise_transition 4,4}}}
    old_drlatch_setup_2.5     {igdar__drlatch_1 old old_drlatch_tt.lib {{DT setup_falling<-EN rise_constraint 2.5,2.5}}}
    old_inv2_light_load       {igdar__inv_2 old old_inv2_tt.lib {{Y<-A combinational rise_transition 0,0}}}
    old_nand2_cap_A           {igdar__nand2_1 old old_nand2_tt.lib {{cap A capacitance}}}
}

# ---------------------------------------------------------------- text spans
# the span {open close} of the braces of the group whose header starts at A
proc span {t a} {
    set o [string first "\{" $t $a]
    set depth 0
    set n [string length $t]
    for {set k $o} {$k < $n} {incr k} {
        set ch [string index $t $k]
        if {$ch eq "\""} { set k [string first "\"" $t [expr {$k + 1}]]; continue }
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return [list $o $k] } }
    }
    error "unbalanced group at $a"
}
# the header and CELL's group of a Liberty text, closed
proc excerpt {t cell} {
    set c [string first "\n  cell ($cell) \{" $t]
    if {$c < 0} { error "no cell $cell" }
    set h [string first "\n  cell (" $t]
    lassign [span $t [expr {$c + 1}]] o e
    return "[string range $t 0 $h][string range $t [expr {$c + 1}] $e]\n\}\n"
}
# the span of the first group TYPE (ARG...) inside [A, B] whose body holds TEXT
proc find {t a b type {arg ""} {text ""}} {
    set k $a
    while {1} {
        set k [string first "$type (" $t $k]
        if {$k < 0 || $k > $b} { error "no $type ($arg) holding '$text'" }
        lassign [span $t $k] o e
        set hdr [string range $t $k $o]
        if {($arg eq "" || [string match "*($arg)*" $hdr]) && ($text eq "" || [string first $text [string range $t $o $e]] >= 0)} { return [list $k $e] }
        set k [expr {$k + 1}]
    }
}
# the pin group of PIN and in it the timing group related to R (R "": the pin)
proc group_of {t pin r} {
    lassign [find $t 0 [string length $t] pin $pin] a b
    if {$r eq ""} { return [list $a $b] }
    return [find $t $a $b timing "" "related_pin : \"$r\""]
}
# the values of table TB in [A, B]: {start end rows}
proc values_of {t a b tb} {
    lassign [find $t $a $b $tb] ta te
    set v [string first "values (" $t $ta]
    set e [string first ");" $t $v]
    set rows [lmap r [regexp -all -inline {"[^"]*"} [string range $t $v $e]] {lmap x [split [string trim $r {"}] ,] {string trim $x}}]
    return [list [expr {$v + 8}] [expr {$e - 1}] $rows]
}
proc set_values {t a b tb rows} {
    lassign [values_of $t $a $b $tb] va ve -
    set txt [join [lmap r $rows {string cat "\"" [join [lmap x $r {format %.5f $x}] {, }] "\""}] ", \\\n                    "]
    return [string replace $t $va $ve $txt]
}
# the bench's value and its report line for KEY in the real run
proc bench {cell key} {
    set f [file join $::root build libverify $::corner $cell report.txt]
    if {![file exists $f]} { error "no report of the real run: $f (make build/results/libverify-$::corner-$cell.result)" }
    foreach l [split [igdar::slurp $f] \n] {
        set x [split $l \t]
        if {[lindex $x 0] eq $key} { return $x }
    }
    error "the real run's report has no entry '$key'"
}
proc parse_key {key} {
    # "O<-R TYPE TABLE SI,LI" or "PIN TYPE<-R TABLE S,S"
    return [regexp -inline {^(\S+)<-(\S+) (\S+) (\S+) (\d+),(\d+)$} $key]
}

proc plant {name} {
    set c [dict get $::cases $name]
    lassign $c cell kind args only
    set src [file join $::root lib igdar__$::corner.lib]
    if {$kind eq "old"} {
        set copy [file join $::here [lindex $args 0]]
    } else {
        set t [excerpt [igdar::slurp $src] $cell]
        switch $kind {
            bench {
                lassign $args key f
                lassign [parse_key $key] - o r type tb si li
                set b [lindex [bench $cell $key] 2]
                lassign [group_of $t $o $r] a e
                set rows [lindex [values_of $t $a $e $tb] 2]
                lset rows $si $li [expr {$b * $f}]
                set t [set_values $t $a $e $tb $rows]
            }
            table {
                lassign $args o r tb op
                lassign [group_of $t $o $r] a e
                set rows [lindex [values_of $t $a $e $tb] 2]
                if {$op eq "x2"} {
                    set rows [lmap row $rows {lmap x $row {expr {2 * $x}}}]
                } else {
                    set rows [lmap row $rows {lrepeat [llength $row] [lindex $row 0]}]
                }
                set t [set_values $t $a $e $tb $rows]
            }
            swap {
                lassign $args o r pt sw
                lassign [split $pt ,] si li
                foreach tb {cell_rise cell_fall rise_transition fall_transition} \
                        other {cell_fall cell_rise fall_transition rise_transition} {
                    set b [lindex [bench $cell "$o<-$r combinational [expr {$sw ? $other : $tb}] $pt"] 2]
                    lassign [group_of $t $o $r] a e
                    set rows [lindex [values_of $t $a $e $tb] 2]
                    lset rows $si $li $b
                    set t [set_values $t $a $e $tb $rows]
                }
            }
            attr {
                lassign $args o r at v
                lassign [group_of $t $o $r] a e
                set k [string first "$at : " $t $a]
                if {$k < 0 || $k > $e} { error "no $at in $o's group" }
                set z [string first ";" $t $k]
                set t [string replace $t $k $z "$at : $v;"]
            }
            lib {
                lassign $args at v
                set k [string first "  $at : " $t]
                set z [string first ";" $t $k]
                set t [string replace $t $k $z "  $at : $v;"]
            }
            cap {
                lassign $args p f
                set x [bench $cell "cap $p capacitance"]
                if {$f eq "best"} {
                    regexp {best ([0-9.]+) fF} [lindex $x 5] - v
                    set v [expr {$v / 1e3}]
                } else {
                    set v [expr {[lindex $x 2] * $f / 1e3}]
                }
                lassign [group_of $t $p ""] a e
                set k [string first "capacitance : " $t $a]
                set z [string first ";" $t $k]
                set t [string replace $t $k $z "capacitance : [format %.6f $v];"]
            }
            cons {
                lassign $args key kk
                regexp {^(\S+) (\S+)<-(\S+) (\S+) } $key - p type r tb
                set b [lindex [bench $cell $key] 2]
                set v [expr {$b + $kk * $lv::cons_tol * max(abs($b), $lv::cons_floor)}]
                lassign [find $t 0 [string length $t] pin $p] a e
                lassign [find $t $a $e timing "" "timing_type : $type;"] a e
                set rows [lindex [values_of $t $a $e $tb] 2]
                set t [set_values $t $a $e $tb [list [list $v]]]
            }
            maxtr {
                lassign $args o r tb f
                set lim [lindex [regexp -inline {default_max_transition : ([0-9.]+);} $t] 1]
                lassign [group_of $t $o $r] a e
                set rows [lindex [values_of $t $a $e $tb] 2]
                lset rows end end [expr {$lim * $f}]
                set t [set_values $t $a $e $tb $rows]
            }
        }
        set d [file join $::root build gatecases libverify]
        file mkdir $d
        set copy [file join $d $name.lib]
        igdar::spit $copy $t
    }
    puts "planted: $name ($cell, $kind [string range $args 0 120])"
    return [lv::check $::corner $cell -lib $copy -only $only -tag gatecases/libverify-$name]
}

set cmd [lindex $argv 0]
if {$cmd eq "excerpt"} {
    puts -nonewline [excerpt [igdar::slurp [lindex $argv 1]] [lindex $argv 2]]
    exit 0
}
if {![dict exists $cases $cmd]} { igdar::die "plant.tcl: no case '$cmd' (have [dict keys $cases])" }
igdar::env_check
igdar::load_registry
plant $cmd
