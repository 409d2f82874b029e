# Magic batch: abut rows of cells (odd rows flipped to share rails), run the
# full DRC style, and write the GDS for the KLayout deck.
# Reads ./place.tcl: rows (list of lists of cell names), paths, top.
source [file join $env(IGDAR_TECH) layout.tcl]
source place.tcl
igdar::lay::init
foreach p $paths { addpath $p }
load $top -silent
set H [igdar::lay::i [igdar::rule row_h]]
set y 0
set r 0
foreach row $rows {
    set x 0
    foreach c $row {
        load $c -silent
        set w [lindex [property FIXED_BBOX] 2]
        load $top -silent
        box values 0 0 0 0
        if {$r % 2 == 0} {
            getcell $c child 0 0 parent $x $y
        } else {
            getcell $c v child 0 $H parent $x $y
        }
        incr x $w
    }
    incr y $H
    incr r
}
source [file join [file dirname [info script]] mag_drc_count.tcl]
igdar_drc_count
save $top
gds write $top.gds
quit -noprompt
