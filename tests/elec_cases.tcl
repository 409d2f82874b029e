#!/usr/bin/env tclsh
# Planted copies for the gate cases of the views and OpenSTA gates
# (tests/gates.tcl): each command copies a committed input into
# build/gatecases/elec_<case>/, plants one change, and runs the real gate code
# on the copy, which prints its verdict line (no result file is written).
#   tclsh tests/elec_cases.tcl views same|differs|missing|extra
#       lef/ and lib/ copied; differs: the last digit of one Liberty number
#       raised by one; missing: lef/igdar__inv_1.lef left out; extra: a Liberty
#       file the views do not regenerate added -> igdar::step_views_check
#       build/views COPY (the regenerated views against the copy)
#   tclsh tests/elec_cases.tcl sta-syntax CORNER
#       lib/igdar__CORNER.lib with the colon of its first "area :" dropped (one
#       syntax error) -> igdar::step_sta COPY chain -print
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
igdar::env_check
igdar::load_registry

proc case_dir {name} {
    set d [file join $::root build gatecases elec_$name]
    file delete -force $d
    file mkdir $d
    return $d
}
# TEXT with the first match of RE replaced by SUB; an error when RE is not found
proc plant {text re sub what} {
    if {![regexp -indices -- $re $text m]} { error "cannot plant $what: no match for '$re'" }
    return [string replace $text [lindex $m 0] [lindex $m 1] [regsub -- $re [string range $text {*}$m] $sub]]
}

switch -- [lindex $argv 0] {
    views {
        set kind [lindex $argv 1]
        if {$kind ni {same differs missing extra}} { igdar::die "usage: elec_cases.tcl views same|differs|missing|extra" }
        set d [case_dir views_$kind]
        foreach sub {lef lib} { file copy [file join $::root $sub] [file join $d $sub] }
        set lib [file join $d lib igdar__tt_025C_3v30.lib]
        switch $kind {
            differs {
                # the last digit of the first number of the first values table, plus one
                set t [igdar::slurp $lib]
                regexp -indices {values \("[ 0-9.,-]*?(\d)[,"]} $t - dig
                set k [lindex $dig 0]
                igdar::spit $lib [string replace $t $k $k [expr {([string index $t $k] + 1) % 10}]]
            }
            missing { file delete [file join $d lef igdar__inv_1.lef] }
            extra   { file copy $lib [file join $d lib igdar__tt_025C_3v30_copy.lib] }
        }
        igdar::step_views_check [file join $::root build views] $d
    }
    sta-syntax {
        set corner [lindex $argv 1]
        set src [file join $::root lib igdar__$corner.lib]
        if {![file exists $src]} { igdar::die "no Liberty $src" }
        set d [case_dir sta_syntax_$corner]
        set copy [file join $d [file tail $src]]
        igdar::spit $copy [plant [igdar::slurp $src] {area :} {area } "a syntax error"]
        igdar::step_sta $copy chain -print
    }
    default { igdar::die "usage: tclsh tests/elec_cases.tcl views KIND | sta-syntax CORNER" }
}
