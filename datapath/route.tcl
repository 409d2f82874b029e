# Igdar datapath column (the specification, section 4): floorplan and routing plan, pure Tcl.
# Sourced by datapath/column.tcl (inside Magic, which paints the plan) and by
# datapath/dp.tcl (tclsh: the same plan for reports and checks).
#
# Floorplan: rows of our cells on the template, abutted, odd rows flipped (MX)
# so neighbours share a rail. Row 0 is at the bottom: the completion tree
# (rows 0-2), then the eight bit slices (rows 3-10: TAP | drlatch | or2). Every
# row starts with a TAP and is filled to the column width with fill cells.
#
# Routing, drawn over the cells (their li1 and met1 stay theirs):
#   pin access: an mcon on the pin's li1, a vertical met1 stub to a via1;
#   met2: horizontal, one track per net and row, joining the net's via1s;
#   met3: vertical lines for the nets that span rows (en, v[i], r0, r1), a via2
#         where a row's met2 meets them;
#   power: two met2 straps over the TAP column, a via1 on every rail.
# Every size and spacing is read from tech/rules.tcl; pin and obstruction
# shapes are read from the cells' LEF (build/cells/<cell>/<cell>.lef, which
# the cell pipeline wrote from the same layouts). A track is accepted only if
# every shape keeps its spacing to every other net's shape on that layer; the
# column is then checked by both DRC decks and LVS anyway.

namespace eval col {
    namespace import ::igdar::rule
    variable S                  ;# dict: cell -> {w h shapes}, shapes {net layer x0 y0 x1 y1}
    variable obs {}             ;# placed shapes: {layer x0 y0 x1 y1 net}
    variable out {}             ;# plan: {layer x0 y0 x1 y1}
    variable labels {}          ;# {name layer x0 y0 x1 y1}
    variable insts {}           ;# {inst cell x y flip}
    variable nets               ;# dict: net -> list of {inst pin}
    variable lines              ;# dict: net -> x of its met3 line
    variable W 0                ;# column width
    variable rows 0
    variable log {}
}

proc col::eps {} { return 1e-6 }

# ---------------------------------------------------------------- LEF
proc col::read_lef {cell file} {
    variable S
    set h [open $file]; set txt [read $h]; close $h
    regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $txt -> w ht
    set shapes {}
    set who ""; set layer ""
    foreach l [split $txt \n] {
        set l [string trim $l]
        if {[regexp {^PIN (\S+)} $l -> p]} { set who $p; continue }
        if {$l eq "OBS"} { set who OBS; continue }
        if {[regexp {^LAYER (\S+)} $l -> layer]} continue
        if {[regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b c d] && $layer in {li1 met1}} {
            lappend shapes [list $who $layer $a $b $c $d]
        }
    }
    dict set S $cell [list $w $ht $shapes]
}
proc col::cw {cell} { variable S; return [lindex [dict get $S $cell] 0] }

# ---------------------------------------------------------------- floorplan
# plan rows (bottom first): each a list of {inst cell}; netmap: inst -> {pin net ..}
proc col::floorplan {flavour} {
    set tap igdar__tap_4
    set rows {}; set nm [dict create]
    if {$flavour eq "n"} {
        lappend rows [list [list t0 $tap] {c2 igdar__ndrc2_1} {i2 igdar__inv_1}]
        lappend rows [list [list t1 $tap] {c1 igdar__ndrc4_1} {i1 igdar__inv_1}]
        lappend rows [list [list t2 $tap] {c0 igdar__ndrc4_1} {i0 igdar__inv_1}]
        dict set nm c0 {A v[0] B v[1] C v[2] D v[3] Y y0}
        dict set nm c1 {A v[4] B v[5] C v[6] D v[7] Y y1}
        dict set nm i0 {A y0 Y r0}
        dict set nm i1 {A y1 Y r1}
        dict set nm c2 {A r0 B r1 Y yd}
        dict set nm i2 {A yd Y done}
    } elseif {$flavour eq "t"} {
        lappend rows [list [list t0 $tap] {c2 igdar__cstk2_1}]
        lappend rows [list [list t1 $tap] {c1 igdar__ctree4_1} [list u1 $tap]]
        lappend rows [list [list t2 $tap] {c0 igdar__ctree4_1} [list u2 $tap]]
        dict set nm c0 {A v[0] B v[1] C v[2] D v[3] Y r0}
        dict set nm c1 {A v[4] B v[5] C v[6] D v[7] Y r1}
        dict set nm c2 {A r0 B r1 Y done}
    } else { error "unknown flavour '$flavour' (n or t)" }
    for {set i 0} {$i < 8} {incr i} {
        lappend rows [list [list t[expr {$i + 3}] $tap] [list l$i igdar__drlatch_1] [list o$i igdar__or2_1]]
        dict set nm l$i [list DT dt\[$i\] DF df\[$i\] EN en QT qt\[$i\] QF qf\[$i\]]
        dict set nm o$i [list A qt\[$i\] B qf\[$i\] X v\[$i\]]
    }
    return [list $rows $nm]
}

# fill a row to width w with the widest fills first
proc col::pad {row w} {
    set used 0.0
    foreach e $row { set used [expr {$used + [cw [lindex $e 1]]}] }
    set k 0
    foreach f {igdar__fill_4 igdar__fill_2 igdar__fill_1} {
        while {$used + [cw $f] <= $w + [eps]} {
            lappend row [list fill[incr k] $f]
            set used [expr {$used + [cw $f]}]
        }
    }
    if {abs($used - $w) > [eps]} { error "row cannot be filled to $w um (at $used)" }
    return $row
}

# place: absolute shapes of every instance; nets from the netmap
proc col::place {rows nm} {
    variable S; variable obs; variable insts; variable nets; variable W; variable rows_n
    set H [rule row_h]
    set W 0.0
    foreach r $rows {
        set w 0.0; foreach e $r { set w [expr {$w + [cw [lindex $e 1]]}] }
        set W [expr {max($W, $w)}]
    }
    set nets [dict create]
    set y 0.0; set k 0
    foreach r $rows {
        set x 0.0
        set flip [expr {$k % 2}]
        foreach e [pad $r $W] {
            lassign $e inst cell
            set pins [expr {[dict exists $nm $inst] ? [dict get $nm $inst] : {}}]
            lappend insts [list $inst $cell $x $y $flip]
            foreach s [lindex [dict get $S $cell] 2] {
                lassign $s who layer a b c d
                set net [expr {$who eq "OBS" ? "#obs" : ($who in {VPWR VGND} ? $who : \
                          ([dict exists $pins $who] ? [dict get $pins $who] : "#$inst.$who"))}]
                lassign [xf $x $y $flip $a $b $c $d] a b c d
                note [list $layer $a $b $c $d $net]
            }
            dict for {p n} $pins { dict lappend nets $n [list $inst $p] }
            set x [expr {$x + [cw $cell]}]
        }
        set y [expr {$y + $H}]; incr k
    }
    set rows_n $k
}
# cell-local rectangle -> column coordinates (flip: mirrored in y in its row)
proc col::xf {x y flip a b c d} {
    set H [rule row_h]
    if {$flip} { return [list [expr {$x+$a}] [expr {$y+$H-$d}] [expr {$x+$c}] [expr {$y+$H-$b}]] }
    return [list [expr {$x+$a}] [expr {$y+$b}] [expr {$x+$c}] [expr {$y+$d}]]
}
proc col::inst {name} {
    variable insts
    foreach i $insts { if {[lindex $i 0] eq $name} { return $i } }
    error "no instance $name"
}
proc col::row_of {inst} { return [expr {int(round([lindex [inst $inst] 3] / [rule row_h]))}] }

# ---------------------------------------------------------------- geometry
# gap between two rectangles (negative or zero: they touch or overlap)
proc col::gap {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    set dx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max($by0 - $ay1, $ay0 - $by1)}]
    if {$dx <= 0 && $dy <= 0} { return -1 }
    if {$dx <= 0} { return $dy }
    if {$dy <= 0} { return $dx }
    return [expr {hypot($dx, $dy)}]
}
# is rectangle R on LAYER at least SP from every shape of another net?
proc col::clear {layer r net sp} {
    variable bucket
    set seen {}
    foreach k [buckets $layer [expr {[lindex $r 1] - $sp}] [expr {[lindex $r 3] + $sp}]] {
      if {![info exists bucket($k)]} continue
      foreach o $bucket($k) {
        set g [gap $r [lrange $o 1 4]]
        # shapes of the same net may overlap (they merge), never nearly touch
        if {[lindex $o 5] eq $net} {
            if {$g >= 0 && $g < $sp - [eps]} { return 0 }
        } elseif {$g < $sp - [eps]} { return 0 }
      }
    }
    return 1
}
# shapes are kept in buckets per layer and half row, so a check looks at its
# neighbourhood only
proc col::buckets {layer y0 y1} {
    set h [expr {[rule row_h] / 2.0}]
    set ks {}
    for {set b [expr {int(floor($y0 / $h))}]} {$b <= int(floor($y1 / $h))} {incr b} { lappend ks $layer,$b }
    return $ks
}
proc col::note {o} {
    variable bucket; variable obs
    lappend obs $o
    foreach k [buckets [lindex $o 0] [lindex $o 2] [lindex $o 4]] { lappend bucket($k) $o }
}
proc col::add {layer r net} {
    variable out
    note [list $layer {*}$r $net]
    lappend out [list $layer {*}$r]
}
proc col::snap {x} { set g [rule grid]; return [expr {round($x / $g) * $g}] }

# where an mcon fits on a pin: {x ylo yhi} per li1 rectangle of the pin and
# mcon column x in it (0.05 um apart), the centre free in y between ylo, yhi
proc col::mcon_spots {inst pin} {
    variable S
    lassign [inst $inst] - cell x y flip
    set m [rule mcon]; set h [expr {$m / 2.0}]
    set sp {}
    foreach s [lindex [dict get $S $cell] 2] {
        lassign $s who layer a b c d
        if {$who ne $pin || $layer ne "li1"} continue
        if {$c - $a < $m - [eps] || $d - $b < $m - [eps]} continue
        lassign [xf $x $y $flip $a $b $c $d] a b c d
        for {set px [expr {$a + $h}]} {$px <= $c - $h + [eps]} {set px [expr {$px + 0.05}]} {
            lappend sp [list [snap $px] [snap [expr {$b + $h}]] [snap [expr {$d - $h}]]]
        }
    }
    if {![llength $sp]} { error "pin $inst.$pin has no li1 room for an mcon" }
    return $sp
}
# the mcon spots of a pin as points nearest YT first: {px py}
proc col::spots_near {spots yt} {
    set pts {}
    foreach s $spots {
        lassign $s px lo hi
        set py [snap [expr {min(max($yt, $lo), $hi)}]]
        lappend pts [list $px $py [expr {abs($py - $yt)}]]
    }
    return [lsort -real -index 2 $pts]
}

# the met1 from an mcon at (px,py) to a via1 centred at (px,yt): the mcon's
# pad (the one-direction enclosure along x), the via1's pad (its extra
# enclosure along x too) and a bar between them; a list of rectangles
proc col::stub {px py yt} {
    set mx [expr {[rule mcon] / 2.0 + [rule m1_mcon_1d]}]
    set my [expr {[rule mcon] / 2.0 + [rule m1_mcon]}]
    set vx [expr {[rule via1_sz] / 2.0 + [rule via1_1d]}]
    set vy [expr {[rule via1_sz] / 2.0}]
    set hw [expr {[rule m1_stub_w] / 2.0}]
    set rs [list [list [expr {$px-$mx}] [expr {$py-$my}] [expr {$px+$mx}] [expr {$py+$my}]] \
                 [list [expr {$px-$vx}] [expr {$yt-$vy}] [expr {$px+$vx}] [expr {$yt+$vy}]]]
    if {abs($py - $yt) > [eps]} {
        lappend rs [list [expr {$px-$hw}] [expr {min($py,$yt)}] [expr {$px+$hw}] [expr {max($py,$yt)}]]
    }
    return $rs
}
proc col::clear_all {layer rs net sp} {
    foreach r $rs { if {![clear $layer $r $net $sp]} { return 0 } }
    return 1
}
# the met2 track of a net at yt from x0 to x1 (via1 or via2 centres at the ends)
proc col::track {x0 x1 yt} {
    set e [expr {max([rule via1_sz] / 2.0 + [rule via1_1d], [rule via2_sz] / 2.0 + [rule via2_1d])}]
    set h [expr {[rule m2_route_w] / 2.0}]
    return [list [expr {$x0 - $e}] [expr {$yt - $h}] [expr {$x1 + $e}] [expr {$yt + $h}]]
}

# ---------------------------------------------------------------- routing
# Route net NET in row ROW: its pins there, plus its met3 line if it has one.
# Tries every track height in the row (0.005 um steps, nearest the pins
# first); returns the chosen {yt {pin points}} or an error.
proc col::route_row {net row pins} {
    variable lines
    set H [rule row_h]
    set y0 [expr {$row * $H}]
    set m1sp [rule m1_sp]; set m2sp [rule m2_sp]
    # track range: clear of both rails' met1 by a via1 pad
    set lo [expr {$y0 + [rule rail_m1_w] / 2.0 + $m1sp + [rule via1_sz] / 2.0}]
    set hi [expr {$y0 + $H - ($lo - $y0)}]
    set pts {}
    foreach p $pins { lappend pts [mcon_spots {*}$p] }
    set line [expr {[dict exists $lines $net] ? [dict get $lines $net] : ""}]
    # candidate tracks sorted by distance from the pins' mean y
    set ys {}; foreach pp $pts { foreach q $pp { lappend ys [lindex $q 1] [lindex $q 2] } }
    set ym [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]
    set cands {}
    for {set yt $lo} {$yt <= $hi + [eps]} {set yt [expr {$yt + 2 * [rule grid]}]} {
        lappend cands [list [snap $yt] [expr {abs($yt - $ym)}]]
    }
    foreach c [lsort -real -index 1 $cands] {
        set yt [lindex $c 0]
        set chosen {}
        foreach pp $pts {
            set best ""
            foreach q [spots_near $pp $yt] {
                lassign $q px py
                if {[clear_all met1 [stub $px $py $yt] $net $m1sp]} { set best $q; break }
            }
            if {$best eq ""} break
            lappend chosen $best
        }
        if {[llength $chosen] != [llength $pts]} continue
        set xs [lmap q $chosen {lindex $q 0}]
        if {$line ne ""} { lappend xs $line }
        set tr [track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $yt]
        if {![clear met2 $tr $net $m2sp]} continue
        # accepted: draw
        foreach q $chosen {
            lassign $q px py
            foreach r [stub $px $py $yt] { add met1 $r $net }
            set m [expr {[rule mcon] / 2.0}]
            add viali [list [expr {$px-$m}] [expr {$py-$m}] [expr {$px+$m}] [expr {$py+$m}]] $net
            set v [expr {[rule via1_sz] / 2.0}]
            add via1 [list [expr {$px-$v}] [expr {$yt-$v}] [expr {$px+$v}] [expr {$yt+$v}]] $net
        }
        add met2 $tr $net
        if {$line ne ""} {
            set v [expr {[rule via2_sz] / 2.0}]
            add via2 [list [expr {$line-$v}] [expr {$yt-$v}] [expr {$line+$v}] [expr {$yt+$v}]] $net
        }
        return [list $yt $chosen]
    }
    error "no track for net $net in row $row (pins: $pins)"
}

# met3 lines: one x per net spanning rows, on a pitch of line width + spacing,
# nearest the mean x of the net's pins, no two lines closer where their rows
# overlap
proc col::plan_lines {} {
    variable nets; variable lines; variable W
    set lines [dict create]
    set pitch [expr {[rule m3_route_w] + [rule m3_sp]}]
    set xmin [expr {2 * [rule site_w] * 2 + $pitch / 2.0}]   ;# right of the power straps
    set xmax [expr {$W - [rule m3_route_w] / 2.0 - [rule m3_sp] / 2.0}]
    set todo {}
    dict for {n ps} $nets {
        set rs [lsort -unique -integer [lmap p $ps {row_of [lindex $p 0]}]]
        if {[llength $rs] < 2} continue
        set xs [lmap p $ps {pin_x {*}$p}]
        lappend todo [list $n [lindex $rs 0] [lindex $rs end] [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
    set placed {}
    # longest lines first
    foreach t [lsort -integer -decreasing -command {apply {{a b} {
            expr {([lindex $a 2]-[lindex $a 1]) - ([lindex $b 2]-[lindex $b 1])}}}} $todo] {
        lassign $t n r0 r1 xm
        set best ""; set bd 1e9
        for {set x $xmin} {$x <= $xmax + [eps]} {set x [expr {$x + 0.005}]} {
            set ok 1
            foreach p $placed {
                lassign $p - pr0 pr1 px
                # lines of adjacent rows may end within a row of each other
                if {$pr1 < $r0 - 1 || $pr0 > $r1 + 1} continue
                if {abs($px - $x) < $pitch - [eps]} { set ok 0; break }
            }
            if {$ok && abs($x - $xm) < $bd} { set bd [expr {abs($x - $xm)}]; set best [snap $x] }
        }
        if {$best eq ""} { error "no room for the met3 line of $n" }
        dict set lines $n $best
        lappend placed [list $n $r0 $r1 $best]
    }
}
proc col::pin_x {inst pin} {
    return [lindex [mcon_spots $inst $pin] 0 0]
}

# power: met2 straps over the TAP column (VGND left, VPWR right), a via1 on
# every rail of their net
proc col::power {} {
    variable rows_n
    set H [rule row_h]
    set sw [rule rail_m1_w]
    set x0 [rule site_w]
    set top [expr {$rows_n * $H}]
    foreach {net k xa} [list VGND 0 [expr {$x0 / 2.0}] VPWR 1 [expr {$x0 * 2.5}]] {
        set r [list $xa [expr {-$sw / 2.0}] [expr {$xa + $sw}] [expr {$top + $sw / 2.0}]]
        add met2 $r $net
        set v [expr {[rule via1_sz] / 2.0}]
        set xc [expr {$xa + $sw / 2.0}]
        for {set j $k} {$j <= $rows_n} {incr j 2} {
            set y [expr {$j * $H}]
            add via1 [list [expr {$xc-$v}] [expr {$y-$v}] [expr {$xc+$v}] [expr {$y+$v}]] $net
        }
        lappend ::col::labels [list $net metal2 {*}$r]
    }
}

# ---------------------------------------------------------------- top
# Build the whole plan. DAMAGE (tests only): "open NET" leaves NET's met2
# tracks out, so the layout must fail LVS.
proc col::build {flavour lefdir {damage {}}} {
    variable S; variable nets; variable lines; variable out; variable labels; variable obs; variable W
    variable insts; variable log
    variable bucket
    array unset bucket
    set S [dict create]; set obs {}; set out {}; set labels {}; set insts {}; set log {}
    lassign [floorplan $flavour] rows nm
    foreach r $rows { foreach e $r { set cells([lindex $e 1]) 1 } }
    foreach c {igdar__fill_1 igdar__fill_2 igdar__fill_4} { set cells($c) 1 }
    foreach c [array names cells] { read_lef $c [file join $lefdir $c $c.lef] }
    place $rows $nm
    plan_lines
    power
    # routed nets: those with two or more pins or a line; widest spans first
    set jobs {}
    dict for {n ps} $nets {
        set byrow [dict create]
        foreach p $ps { dict lappend byrow [row_of [lindex $p 0]] $p }
        dict for {r pp} $byrow {
            if {[llength $pp] < 2 && ![dict exists $lines $n]} continue
            set xs [lmap p $pp {pin_x {*}$p}]
            if {[dict exists $lines $n]} { lappend xs [dict get $lines $n] }
            lappend jobs [list $n $r $pp [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]]
        }
    }
    set damaged 0
    foreach j [lsort -real -decreasing -index 3 $jobs] {
        lassign $j n r pp
        set before [llength $out]
        lassign [route_row $n $r $pp] yt
        lappend log "net $n row $r track [format %.3f [expr {$yt - $r * [rule row_h]}]]"
        if {[lindex $damage 0] eq "open" && [lindex $damage 1] eq $n && !$damaged} {
            # drop this row's met2 track of the net: its pins stay unconnected
            set keep [lrange $out 0 [expr {$before - 1}]]
            foreach o [lrange $out $before end] { if {[lindex $o 0] ne "met2"} { lappend keep $o } }
            set out $keep
            set damaged 1
        }
    }
    # met3 lines from their lowest to their highest via2
    dict for {n x} $lines {
        set ys {}
        foreach o $obs { if {[lindex $o 0] eq "via2" && [lindex $o 5] eq $n} { lappend ys [lindex $o 2] [lindex $o 4] } }
        set e [rule m3_via2]; set h [expr {[rule m3_route_w] / 2.0}]
        set r [list [expr {$x-$h}] [expr {[tcl::mathfunc::min {*}$ys]-$e}] [expr {$x+$h}] [expr {[tcl::mathfunc::max {*}$ys]+$e}]]
        add met3 $r $n
        if {$n eq "en"} { lappend labels [list en metal3 {*}$r] }
    }
    # ports on li1 pins: the data rails, the latched rails, done
    dict for {n ps} $nets {
        if {![regexp {^(dt|df|qt|qf)\[\d\]$|^done$} $n]} continue
        lassign [lindex $ps 0] inst pin
        lassign [inst $inst] - cell x y flip
        foreach s [lindex [dict get $S $cell] 2] {
            lassign $s who layer a b c d
            if {$who eq $pin && $layer eq "li1" && $c - $a >= [rule li_w] - [eps] && $d - $b >= [rule li_w] - [eps]} {
                lappend labels [list $n locali {*}[xf $x $y $flip $a $b $c $d]]
                break
            }
        }
    }
    return [list $W [expr {$::col::rows_n * [rule row_h]}]]
}
