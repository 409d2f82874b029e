#!/usr/bin/env tclsh
# Igdar driver: one command per step of the per-cell pipeline.
#   tclsh scripts/igdar.tcl <step> ?args?
# Steps: check-env, list, schematic C, layout C, drc C, lvs C, sim CORNER C...,
#        abut, tapnet, report.  Each step writes its result under build/ and
#        prints one "IGDAR <step> <cell> PASS|FAIL <detail>" line.
set ::root [file normalize [file join [file dirname [info script]] ..]]
source [file join $::root tech rules.tcl]
source [file join $::root scripts lib.tcl]
source [file join $::root scripts kpex.tcl]
source [file join $::root char liberty.tcl]
source [file join $::root char libcheck.tcl]
igdar::main $argv
