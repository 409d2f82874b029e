# Reads the make variables of an ORFS-shaped config.mk (flow/platform/config.mk,
# a design's config.mk) in Tcl, for the steps that run outside make (the gate
# cases of flow/block.tcl, flow/spec_compare.tcl).
#   mkvars::read FILE ?VARS?   -> VARS (a dict) with FILE's assignments added
# Lines "[export] NAME := VALUE" (also =, ?=); $(NAME) is expanded from VARS,
# then from the environment. A value that calls a make function ($(shell ...),
# $(wildcard ...)) is kept as written; mkvars::get refuses it.
namespace eval mkvars {}

proc mkvars::read {file {vars {}}} {
    if {![dict exists $vars IGDAR_ROOT]} { dict set vars IGDAR_ROOT $::root }
    set h [open $file]; set text [::read $h]; close $h
    # join continued lines
    regsub -all {\\\n} $text { } text
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
        if {![regexp {^\s*(?:export\s+)?([A-Za-z_][A-Za-z0-9_]*)\s*(:=|\?=|=)\s*(.*?)\s*$} $line -> name op value]} continue
        if {$name eq "IGDAR_ROOT"} continue
        if {$op eq "?=" && [dict exists $vars $name]} continue
        dict set vars $name [expand $value $vars]
    }
    return $vars
}

# $(NAME) from VARS or the environment; make functions are left as written
proc mkvars::expand {value vars} {
    set out ""
    while {[regexp -indices {\$\(([A-Za-z_][A-Za-z0-9_]*)\)} $value all nm]} {
        set n [string range $value {*}$nm]
        append out [string range $value 0 [expr {[lindex $all 0] - 1}]]
        if {[dict exists $vars $n]} { append out [dict get $vars $n]
        } elseif {[info exists ::env($n)]} { append out $::env($n)
        } else { append out "" }
        set value [string range $value [expr {[lindex $all 1] + 1}] end]
    }
    return $out$value
}

proc mkvars::get {vars name file} {
    if {![dict exists $vars $name]} { error "$file sets no $name" }
    set v [dict get $vars $name]
    if {[string match {*$(*} $v]} { error "$file: $name = '$v' calls a make function" }
    return $v
}
