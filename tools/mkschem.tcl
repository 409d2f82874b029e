#!/usr/bin/env tclsh
# Write an xschem schematic (.sch) and symbol (.sym) for a cell from a short
# device table. Used once when a cell is created; the .sch/.sym it writes are
# the committed sources (edit them in xschem afterwards if you like).
# Usage: tclsh tools/mkschem.tcl cells/<fn>/<cell>.def
#   a .def file holds Tcl:  cell NAME
#                           port NAME in|out|inout   (in order)
#                           dev  NAME n|p D G S B W L ?nf?
namespace eval mk {
    variable ports {} devs {} cell {}
}
proc cell {n} { set mk::cell $n }
proc port {n dir} { lappend mk::ports [list $n $dir] }
proc dev {n t d g s b w l {nf 1}} { lappend mk::devs [list $n $t $d $g $s $b $w $l $nf] }

set def [lindex $argv 0]
source $def
set dir [file dirname $def]
set name $mk::cell

# --- schematic: devices in a row, every terminal named by a net label ---
set f [open [file join $dir $name.sch] w]
puts $f "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"
set k 0
set x 0
foreach d $mk::devs {
    lassign $d n t dn gn sn bn w l nf
    set sym [expr {$t eq "n" ? "sky130_fd_pr/nfet_g5v0d10v5.sym" : "sky130_fd_pr/pfet_g5v0d10v5.sym"}]
    set model [expr {$t eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
    puts $f "C {$sym} $x 0 0 0 {name=$n\nW=$w\nL=$l\nnf=$nf\nmult=1\nmodel=$model\nspiceprefix=X\n}"
    # nfet has D on top, pfet has S on top (the kit's symbols)
    set top [expr {$t eq "n" ? $dn : $sn}]
    set bot [expr {$t eq "n" ? $sn : $dn}]
    foreach {px py net} [list 20 -30 $top -20 0 $gn 20 30 $bot 20 0 $bn] {
        set flip [expr {$px < 0 ? 0 : 1}]
        puts $f "C {devices/lab_pin.sym} [expr {$x+$px}] $py 0 $flip {name=l[incr k] lab=$net}"
    }
    incr x 160
}
set y 120
foreach p $mk::ports {
    lassign $p pn pd
    set sym [dict get {in devices/ipin.sym out devices/opin.sym inout devices/iopin.sym} $pd]
    puts $f "C {$sym} 0 $y 0 0 {name=p[incr k] lab=$pn}"
    incr y 30
}
close $f

# --- symbol: a box, inputs on the left, outputs right, power top/bottom ---
set f [open [file join $dir $name.sym] w]
puts $f "v {xschem version=3.4.5 file_version=1.2}\nG {}"
puts $f "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
puts $f "V {}\nS {}\nE {}"
set li 0; set ri 0
foreach p $mk::ports {
    lassign $p pn pd
    if {$pd eq "in"} {
        set py [expr {-40 + 20*$li}]; incr li
        puts $f "B 5 -62.5 [expr {$py-2.5}] -57.5 [expr {$py+2.5}] {name=$pn dir=in}"
        puts $f "L 4 -60 $py -40 $py {}"
        puts $f "T {$pn} -35 [expr {$py-6}] 0 0 0.2 0.2 {}"
    } else {
        set py [expr {-40 + 20*$ri}]; incr ri
        puts $f "B 5 57.5 [expr {$py-2.5}] 62.5 [expr {$py+2.5}] {name=$pn dir=$pd}"
        puts $f "L 4 40 $py 60 $py {}"
        puts $f "T {$pn} 35 [expr {$py-6}] 0 1 0.2 0.2 {}"
    }
}
set hb [expr {max($li,$ri)*20}]
puts $f "L 4 -40 -50 40 -50 {}\nL 4 -40 [expr {$hb-40}] 40 [expr {$hb-40}] {}"
puts $f "L 4 -40 -50 -40 [expr {$hb-40}] {}\nL 4 40 -50 40 [expr {$hb-40}] {}"
puts $f "T {@symname} 0 [expr {$hb-35}] 0 0 0.2 0.2 {hcenter=true}"
puts $f "T {@name} 0 -65 0 0 0.2 0.2 {hcenter=true}"
close $f
puts "wrote [file join $dir $name.sch] and .sym"
