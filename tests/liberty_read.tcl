# A small Liberty reader for the independent Liberty check (tests/libverify.tcl).
# It knows Liberty's syntax only, nothing of how char/liberty.tcl writes it:
#   group:          NAME ( ARGS ) { STATEMENTS }
#   simple attr:    NAME : VALUE ;
#   complex attr:   NAME ( ARGS ) ;
# Comments (/* */, //) and backslash-newline continuations are dropped; quoted
# strings lose their quotes. A node is a list {KIND NAME ARGS CHILDREN}: KIND
# group, attr (ARGS holds the value) or complex; CHILDREN only for groups.
#   libr::read FILE        -> the library group (an error on a syntax error)
#   libr::groups N TYPE    -> N's child groups of TYPE, in file order
#   libr::group N TYPE ARG -> the child group TYPE (ARG), or "" when none
#   libr::attr N NAME ?DEFAULT? -> a simple attribute's value (DEFAULT when absent)
#   libr::cattr N NAME     -> a complex attribute's arguments ("" when absent)
#   libr::arg N            -> a group's first argument (its name)
#   libr::numbers S        -> the numbers of a comma-separated string
#   libr::matrix N         -> the rows of a table group's values ( ... )

namespace eval libr {}

proc libr::tokens {text} {
    set text [regsub -all {/\*.*?\*/} $text " "]
    set text [regsub -all -line {//.*$} $text " "]
    set text [string map [list "\\\r\n" " " "\\\n" " "] $text]
    set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s{}():;,"]+|[{}():;,]} $text]
    return $toks
}

proc libr::parse {text} {
    set toks [tokens $text]
    set i 0
    set n [llength $toks]
    set top [stmts $toks i $n 0]
    set libs [lmap s $top {expr {[lindex $s 0] eq "group" ? $s : [continue]}}]
    if {[llength $libs] != 1 || [lindex $libs 0 1] ne "library"} {
        error "Liberty: the file holds [llength $libs] top-level groups, not one library group"
    }
    return [lindex $libs 0]
}

proc libr::unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

# statements until '}' (nested) or the end of the tokens (top level)
proc libr::stmts {toks iv n nested} {
    upvar $iv i
    set out {}
    while {$i < $n} {
        set t [lindex $toks $i]
        if {$t eq "\}"} {
            if {!$nested} { error "Liberty: '\}' with no open group (token $i)" }
            incr i
            return $out
        }
        if {$t in {( ) : ; , \{}} { error "Liberty: '$t' where a name should stand (token $i, after '[lrange $toks [expr {max(0, $i-4)}] [expr {$i-1}]]')" }
        set name $t
        incr i
        set p [lindex $toks $i]
        if {$p eq ":"} {
            incr i
            set v [lindex $toks $i]
            if {$v in {; \{ \} ( ) :} || $i >= $n} { error "Liberty: attribute $name has no value (token $i)" }
            incr i
            if {[lindex $toks $i] ne ";"} { error "Liberty: attribute $name : $v not ended by ';' (token $i)" }
            incr i
            lappend out [list attr $name [unq $v] {}]
        } elseif {$p eq "("} {
            incr i
            set args {}
            while {$i < $n && [lindex $toks $i] ne ")"} {
                set a [lindex $toks $i]
                if {$a ne ","} { lappend args [unq $a] }
                incr i
            }
            if {$i >= $n} { error "Liberty: $name ( ... not closed" }
            incr i
            set q [lindex $toks $i]
            if {$q eq "\{"} {
                incr i
                lappend out [list group $name $args [stmts $toks i $n 1]]
            } elseif {$q eq ";"} {
                incr i
                lappend out [list complex $name $args {}]
            } elseif {$q eq "\}"} {
                # a complex attribute whose ';' is left out before a group's end
                lappend out [list complex $name $args {}]
            } else {
                error "Liberty: $name (...) followed by '$q', not '\{' or ';' (token $i)"
            }
        } else {
            error "Liberty: $name followed by '$p', not ':' or '(' (token $i)"
        }
    }
    if {$nested} { error "Liberty: a group is not closed at the end of the file" }
    return $out
}

proc libr::read {file} {
    set h [open $file]; set t [::read $h]; close $h
    return [parse $t]
}

proc libr::groups {node type} {
    return [lmap c [lindex $node 3] {expr {[lindex $c 0] eq "group" && [lindex $c 1] eq $type ? $c : [continue]}}]
}
proc libr::group {node type arg} {
    foreach g [groups $node $type] { if {[lindex $g 2 0] eq $arg} { return $g } }
    return ""
}
proc libr::attr {node name {default {}}} {
    foreach c [lindex $node 3] { if {[lindex $c 0] eq "attr" && [lindex $c 1] eq $name} { return [lindex $c 2] } }
    return $default
}
proc libr::has {node name} {
    foreach c [lindex $node 3] { if {[lindex $c 0] in {attr complex} && [lindex $c 1] eq $name} { return 1 } }
    return 0
}
proc libr::cattr {node name} {
    foreach c [lindex $node 3] { if {[lindex $c 0] eq "complex" && [lindex $c 1] eq $name} { return [lindex $c 2] } }
    return ""
}
proc libr::arg {node} { return [lindex $node 2 0] }
proc libr::numbers {s} {
    set out {}
    foreach x [split $s ,] {
        set x [string trim $x]
        if {$x eq ""} continue
        if {![string is double -strict $x]} { error "Liberty: '$x' is not a number" }
        lappend out [expr {double($x)}]
    }
    return $out
}
proc libr::matrix {node} {
    set v [cattr $node values]
    if {$v eq ""} { error "Liberty: [lindex $node 1] ([arg $node]) has no values" }
    return [lmap r $v {numbers $r}]
}
