# Magic batch: abut rows of cells (odd rows flipped to share rails), run the
# full DRC style, and write the GDS for the KLayout deck.
# Reads ./place.tcl: rows (list of lists of cell names), paths, top; optional
#   shift {ROW K DX}  cells K.. of row ROW (0-based) placed DX um further right
#                     than abutment (negative: the pair K-1|K overlaps by -DX),
#                     the gate table's planted cases of the abutment array
#   check 0           place and save only (no DRC, no GDS): tapnet's placement
source [file join $env(IGDAR_TECH) layout.tcl]
set shift {}
set check 1
source place.tcl
igdar::lay::init
foreach p $paths { addpath $p }
load $top -silent
set H [igdar::lay::i [igdar::rule row_h]]
set y 0
set r 0
foreach row $rows {
    set x 0
    set k 0
    foreach c $row {
        load $c -silent
        set w [lindex [property FIXED_BBOX] 2]
        load $top -silent
        box values 0 0 0 0
        if {[llength $shift] && [lindex $shift 0] == $r && [lindex $shift 1] == $k} {
            incr x [igdar::lay::i [lindex $shift 2]]
            puts "IGDAR-SHIFT row $r cell $k ($c) moved [lindex $shift 2] um"
        }
        if {$r % 2 == 0} {
            getcell $c child 0 0 parent $x $y
        } else {
            getcell $c v child 0 $H parent $x $y
        }
        incr x $w
        incr k
    }
    incr y $H
    incr r
}
if {$check} {
    source [file join [file dirname [info script]] mag_drc_count.tcl]
    igdar_drc_count
}
save $top
if {$check} { gds write $top.gds }
quit -noprompt
