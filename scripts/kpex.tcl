# Igdar: the second extractor. KLayout-PEX (the PyPI package klayout-pex, its
# analytical 2.5D engine, in build/kpex-venv: .ci/run) extracts each cell's GDS
# again, and the kpex step compares it net by net with Magic's C-only netlist
# (<cell>_cap.spice, whose capacitors every bench simulates): each net's total
# capacitance (to the substrate plus every coupling), within kpex_tol wherever
# either tool has more than kpex_floor, once the tools' known conventions are
# aligned (kpex_conventions, the one place that does it).
# 15 %: two independent analytical models of the same layout, the kit's Magic
# tech and KLayout-PEX's own tables; measured 0.94-1.00 on five cells before.
# 0.1 fF: the floor of the pexcheck step (a tenth of the lightest Liberty load).
namespace eval igdar { variable kpex_tol 0.15; variable kpex_floor 0.1 }

# The Python of KLayout-PEX's virtual environment (Makefile KPEX_VENV, exported)
proc igdar::kpex_python {} {
    set v [expr {[info exists ::env(KPEX_VENV)] && $::env(KPEX_VENV) ne "" ? $::env(KPEX_VENV) : "build/kpex-venv"}]
    return [file join [file normalize [file join $::root $v]] bin python]
}

# KLayout-PEX's table of a cell (scripts/kpex_caps.py): a dict of
#   version, sub {names}, nets {name ...}, devs {{type w l d g s b} ...},
#   nwell {net um2 ...}, caps {{a b kind fF} ...}
proc igdar::kpex_table {file} {
    set t [dict create version "" sub {} nets {} devs {} nwell {} caps {}]
    foreach l [split [slurp $file] \n] {
        switch -- [lindex $l 0] {
            version   { dict set t version [lindex $l 1] }
            substrate { dict set t sub [lrange $l 1 end] }
            net       { dict lappend t nets [lindex $l 1] }
            dev       { dict lappend t devs [lrange $l 1 end] }
            nwell     { dict set t nwell [lindex $l 1] [lindex $l 2] }
            cap       { dict lappend t caps [lrange $l 1 end] }
            ""        {}
            default   { error "[file tail $file]: unknown line '$l'" }
        }
    }
    return $t
}

# Magic's C-only netlist of a cell in the same form (no kinds: kind "all"),
# the substrate's name from its .ext
proc igdar::kpex_magic {capf extf} {
    set text [slurp $capf]
    set t [dict create sub "" nets {} devs {} caps {}]
    if {![regexp -line {^\.subckt \S+ (.*)$} $text -> ports]} { error "no .subckt in [file tail $capf]" }
    set nets [dict create]
    foreach p $ports { dict set nets $p 1 }
    foreach l [split $text \n] {
        if {[regexp {^[Xx]\S* (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$} $l -> d g s b type par]} {
            regexp {\mw=(\S+)} $par -> w
            regexp {\ml=(\S+)} $par -> len
            dict lappend t devs [list $type $w $len $d $g $s $b]
            foreach n [list $d $g $s $b] { dict set nets $n 1 }
        }
    }
    foreach c [cap_lines $text] {
        lassign $c a b v
        dict lappend t caps [list $a $b all $v]
        dict set nets $a 1; dict set nets $b 1
    }
    dict set t nets [dict keys $nets]
    if {![file exists $extf] || ![regexp -line {^substrate "([^"]+)"} [slurp $extf] -> sub]} {
        error "no substrate line in [file tail $extf]"
    }
    dict set t sub $sub
    return $t
}

# The nets of KLayout-PEX (K) matched to Magic's (M). A name both have is the
# same net (ports and labels); KLayout-PEX's substrate is Magic's substrate net
# (its .ext names it: VNB, or VGND in the tap, whose p-tap joins them). The
# others (KLayout-PEX "$4", Magic "a_230_108#") are told apart by what they
# connect to, as LVS does: a net's colour is the list of its device terminals,
# each with the device's type, W, L and the colours of its other terminals,
# refined until the number of colours stops growing; a colour held by exactly
# one net of each tool matches them. A net with no device terminal and no
# capacitance in its tool carries no figure and is left out (KLayout-PEX's LVS
# of the tap makes one of each tap diffusion beside its connected copy).
# Returns {map unmatched}: map K net -> M net; unmatched: the nets of either
# tool left without a partner.
proc igdar::kpex_netmap {k m} {
    set ksub [dict get $k sub]; set msub [dict get $m sub]
    foreach side {K M} t [list $k $m] {
        set live($side) [dict create]
        foreach d [dict get $t devs] { foreach n [lrange $d 3 6] { dict set live($side) $n 1 } }
        foreach c [dict get $t caps] { foreach n [lrange $c 0 1] { dict set live($side) $n 1 } }
    }
    set col(K) [dict create]; set col(M) [dict create]
    foreach n [dict get $m nets] {
        if {![dict exists $live(M) $n]} continue
        dict set col(M) $n [expr {$n eq $msub ? "=$msub" : ($n in [dict get $k nets] ? "=$n" : "?")}]
    }
    foreach n [dict get $k nets] {
        if {![dict exists $live(K) $n]} continue
        dict set col(K) $n [expr {$n in $ksub ? "=$msub" : ($n in [dict get $m nets] ? "=$n" : "?")}]
    }
    foreach n $ksub { dict set col(K) $n "=$msub" }
    set ncol 0
    for {set round 0} {$round < 50} {incr round} {
        set ids [dict create]
        foreach side {K M} t [list $k $m] {
            set sig [dict create]
            foreach d [dict get $t devs] {
                lassign $d type w l dn gn sn bn
                set c [lmap x [list $dn $gn $sn $bn] {expr {[dict exists $col($side) $x] ? [dict get $col($side) $x] : "?"}}]
                lassign $c cd cg cs cb
                set dev "$type [format %.4g $w] [format %.4g $l]"
                dict lappend sig $dn [list sd $dev $cg $cs $cb]
                dict lappend sig $sn [list sd $dev $cg $cd $cb]
                dict lappend sig $gn [list g $dev [lsort [list $cd $cs]] $cb]
                dict lappend sig $bn [list b $dev $cg [lsort [list $cd $cs]]]
            }
            dict for {n c} $col($side) {
                if {[string index $c 0] eq "="} { set new($side,$n) $c; continue }
                set s [expr {[dict exists $sig $n] ? [lsort [dict get $sig $n]] : {}}]
                if {![dict exists $ids $s]} { dict set ids $s "#[dict size $ids]" }
                set new($side,$n) [dict get $ids $s]
            }
        }
        foreach side {K M} { dict for {n c} $col($side) { dict set col($side) $n $new($side,$n) } }
        array unset new
        set all [lsort -unique [concat [dict values $col(K)] [dict values $col(M)]]]
        if {[llength $all] == $ncol} break
        set ncol [llength $all]
    }
    set map [dict create]; set un {}
    dict for {n c} $col(K) { if {[string index $c 0] eq "="} { dict set map $n [string range $c 1 end] } else { dict lappend kby $c $n } }
    dict for {n c} $col(M) { if {[string index $c 0] ne "="} { dict lappend mby $c $n } }
    if {![info exists kby]} { set kby {} }
    if {![info exists mby]} { set mby {} }
    dict for {c ns} $kby {
        set ms [expr {[dict exists $mby $c] ? [dict get $mby $c] : {}}]
        if {[llength $ns] == 1 && [llength $ms] == 1} { dict set map [lindex $ns 0] [lindex $ms 0]; continue }
        foreach n $ns { lappend un "KLayout-PEX net $n" }
    }
    set got [dict values $map]
    foreach n [dict keys $col(M)] { if {$n ni $got} { lappend un "Magic net $n" } }
    return [list $map $un]
}

# THE convention terms, the one place that aligns the two tools' figures. Each
# KLayout-PEX capacitance kind is multiplied by its factor; Magic loses its
# nwell area capacitance. Returns {factors nwell_aF_per_um2}.
#  - sidewall x2: KLayout-PEX 0.6.12 halves same-layer sidewall coupling (it
#    follows Magic 8.3.679, which redefined the tech file's sidewall value as
#    the pair's, counted half from each edge); the Magic here (8.3.629) counts
#    the kit's value once from each edge of the pair, twice KLayout-PEX's.
#  - sidewall_gate x0: poly sidewall coupling where either edge runs along a
#    transistor channel. Magic's gate is a transistor tile, no poly edge, so it
#    has none (the device model holds the gate's capacitances); KLayout-PEX
#    counts it.
#  - overlap, sideoverlap (fringe) x1: both tools follow the kit's Magic
#    tech values.
#  - nwell: Magic gives every nwell an area capacitance to the substrate (the
#    kit's Magic tech, `defaultareacap nwell well ... 120`: aF per um2 of nwell,
#    no perimeter term), KLayout-PEX has none; it is taken out of Magic's
#    capacitance between the well's net and the substrate (nwell area from
#    KLayout-PEX's LVS, times the tech file's value).
proc igdar::kpex_conventions {} {
    variable kpex_conv
    if {![info exists kpex_conv]} {
        set tech [pdkfile libs.tech/magic/sky130A.tech]
        # the first extract style's value (Magic's default style)
        if {![regexp -line {^\s*defaultareacap\s+nwell\s+well\s.*\s([0-9.]+)\s*$} [slurp $tech] -> nw]} {
            die "no 'defaultareacap nwell well' line in $tech"
        }
        set kpex_conv [list [dict create overlap 1.0 sideoverlap 1.0 sidewall 2.0 sidewall_gate 0.0] $nw]
    }
    return $kpex_conv
}

# Per net totals of both tools, convention terms applied, nets in Magic's
# names. Returns {magic kpex kinds}: magic, kpex: net -> fF; kinds: net ->
# {kind fF ...} of KLayout-PEX before its factors (for the comparison log).
proc igdar::kpex_totals {k m map} {
    lassign [kpex_conventions] fac nwcoef
    set mt [dict create]; set kt [dict create]; set kinds [dict create]
    foreach n [dict get $m nets] { dict set mt $n 0.0; dict set kt $n 0.0 }
    foreach c [dict get $m caps] {
        lassign $c a b - v
        if {$a eq $b} continue
        foreach n [list $a $b] { dict set mt $n [expr {[dict get $mt $n] + $v}] }
    }
    set msub [dict get $m sub]
    dict for {kn area} [dict get $k nwell] {
        if {![dict exists $map $kn]} continue
        set w [dict get $map $kn]
        if {$w eq $msub} continue
        set v [expr {$nwcoef * $area / 1000.0}]
        foreach n [list $w $msub] { dict set mt $n [expr {[dict get $mt $n] - $v}] }
    }
    foreach c [dict get $k caps] {
        lassign $c a b kind v
        if {![dict exists $fac $kind]} { error "KLayout-PEX capacitance kind '$kind' has no convention factor" }
        if {![dict exists $map $a] || ![dict exists $map $b]} continue
        set a [dict get $map $a]; set b [dict get $map $b]
        if {$a eq $b} continue
        foreach n [list $a $b] {
            dict set kt $n [expr {[dict get $kt $n] + $v * [dict get $fac $kind]}]
            if {![dict exists $kinds $n $kind]} { dict set kinds $n $kind 0.0 }
            dict set kinds $n $kind [expr {[dict get $kinds $n $kind] + $v}]
        }
    }
    return [list $mt $kt $kinds]
}

# The verdict on per net totals (net -> fF, Magic and KLayout-PEX): every net
# over kpex_floor in either within kpex_tol of Magic's. LISTED: {net why ...},
# nets whose difference is known and carried as an UNMET row instead (a listed
# net within the tolerance fails: the list must say what is so). Returns
# {ok detail rows}.
proc igdar::kpex_verdict {cell mt kt {listed {}}} {
    variable kpex_tol; variable kpex_floor
    set bad {}; set rows {}; set n 0; set worst {}
    foreach net [lsort [dict keys $mt]] {
        set mv [dict get $mt $net]; set kv [dict get $kt $net]
        if {max(abs($mv), abs($kv)) <= $kpex_floor} continue
        incr n
        set dev [expr {$mv == 0 ? 1e9 : $kv / $mv - 1}]
        set txt "net $net KLayout-PEX [format %.4f $kv] fF, Magic [format %.4f $mv] fF ([pex_pct $dev])"
        if {[dict exists $listed $net]} {
            if {abs($dev) <= $kpex_tol} {
                lappend bad "$txt is listed as off but is within [expr {round($kpex_tol * 100)}] %"
            } else {
                lappend rows [row "extraction tools disagree" "$cell net $net ([dict get $listed $net])" \
                                  "KLayout-PEX [format %.4f $kv] fF, Magic [format %.4f $mv] fF ([pex_pct $dev])" \
                                  "[expr {round($kpex_tol * 100)}] % per net over $kpex_floor fF, the second extractor's check of the extraction every figure is judged after (the specification, sections 1 and 9)"]
            }
            continue
        }
        if {abs($dev) > $kpex_tol} { lappend bad $txt; continue }
        if {![llength $worst] || abs($dev) >= abs([lindex $worst 0])} { set worst [list $dev $net] }
    }
    foreach net [dict keys $listed] { if {![dict exists $mt $net]} { lappend bad "listed net $net is no net of the cell" } }
    set lim "[expr {round($kpex_tol * 100)}] % over $kpex_floor fF"
    if {[llength $bad]} { return [list 0 "[llength $bad] nets off by more than $lim: [join [lrange $bad 0 3] {; }]" $rows] }
    set w [expr {[llength $worst] ? ", worst net [lindex $worst 1] [pex_pct [lindex $worst 0]]" : ""}]
    return [list 1 "$n nets over $kpex_floor fF within [expr {round($kpex_tol * 100)}] % of Magic's C-only extraction$w" $rows]
}

# the listed nets of CELL (tests/cases/kpex/listed.txt lines: cell net why...)
proc igdar::kpex_listed {cell {file {}}} {
    if {$file eq ""} { set file [file join $::root tests cases kpex listed.txt] }
    set out [dict create]
    if {![file exists $file]} { return $out }
    foreach l [split [slurp $file] \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        if {[llength $l] < 3} { error "$file: want 'cell net why', got '$l'" }
        if {[lindex $l 0] eq $cell} { dict set out [lindex $l 1] [lrange $l 2 end] }
    }
    return $out
}

# KLayout-PEX's LVS (its nets) of every cell in one KLayout process, each
# cell's database in build/cells/<cell>/kpex_lvs: starting KLayout costs more
# than the deck on a cell (measured 3.3 s and 1.4 s of CPU), and the kpex step
# of each cell reads it when it is newer than the cell's GDS (else KLayout-PEX
# runs the deck itself, as on a gate case's copy). Never fails the build: a
# database not written only costs its cell's step the time.
proc igdar::step_kpex_lvs {cells} {
    set d [file join $::root build kpex]
    file mkdir $d
    set rows {}
    foreach c $cells {
        set gds [file join [bdir $c] $c.gds]
        if {[file exists $gds]} { lappend rows "$gds $c [file join [bdir $c] kpex_lvs]" }
    }
    spit [file join $d lvs.list] [join $rows \n]\n
    lassign [run [kpex_python] [file join $::root scripts kpex_caps.py] --lvs [file join $d lvs.list]] st out
    spit [file join $d lvs.log] $out
    set n [regexp -all -line {^kpex_lvs: \S+ written$} $out]
    puts "kpex-lvs: $n of [llength $cells] LVS databases written (build/kpex/lvs.log)"
}

# Run KLayout-PEX on CELL's GDS in DIR (folder kpex/), its table there.
# Returns {ok table-file-or-error cpu-seconds}.
proc igdar::kpex_run {cell dir} {
    set py [kpex_python]
    if {![file executable $py]} { return [list 0 "no KLayout-PEX Python $py (.ci/run installs it)" 0] }
    set gds [file join $dir $cell.gds]
    if {![file exists $gds]} { return [list 0 "no $cell.gds (run the layout step)" 0] }
    set rd [file join $dir kpex]
    file delete -force $rd
    file mkdir $rd
    set tab [file join $rd ${cell}_kpex.txt]
    set db [file join $dir kpex_lvs $cell.lvsdb.gz]
    set db [expr {[file exists $db] && [file mtime $db] >= [file mtime $gds] ? [list $db] : {}}]
    set t0 [clock milliseconds]
    lassign [run $py [file join $::root scripts kpex_caps.py] $gds $cell $rd $tab {*}$db] st out
    spit [file join $rd kpex_caps.log] $out
    if {$st || ![file exists $tab]} {
        set e [lindex [regexp -all -inline -line {^.*(?:Error|ERROR|error|kpex_caps:).*$} $out] end]
        return [list 0 "KLayout-PEX failed: [string range [expr {$e ne "" ? $e : [string range $out end-300 end]}] 0 300]" 0]
    }
    return [list 1 $tab [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# Both tools' figures of the cell built in DIR: {k m} (kpex_table, kpex_magic)
proc igdar::kpex_load {cell dir tab} {
    set capf [file join $dir ${cell}_cap.spice]
    if {![file exists $capf]} { error "no [file tail $capf] (run the layout step)" }
    if {![file exists $tab]} { error "no [file tail $tab] (run the kpex step)" }
    return [list [kpex_table $tab] [kpex_magic $capf [file join $dir $cell.ext]]]
}

# Per net totals of both tools: {ok magic kpex detail}; LOG: a file for the
# comparison net by net, for the reader
proc igdar::kpex_compare {cell k m {log {}}} {
    lassign [kpex_netmap $k $m] map un
    if {[llength $un]} { return [list 0 {} {} "nets in one tool and not the other: [join $un {, }]"] }
    lassign [kpex_totals $k $m $map] mt kt kinds
    if {$log eq ""} { return [list 1 $mt $kt ""] }
    lassign [kpex_conventions] fac nw
    set t "# $cell: Magic C-only vs KLayout-PEX [dict get $k version] 2.5D, per net totals in fF\n"
    append t "# conventions: KLayout-PEX kinds x [join [lmap {a b} $fac {string cat $a=$b}] {, }]; Magic minus nwell $nw aF/um2\n"
    append t "# net magic kpex ratio | KLayout-PEX kinds before factors | KLayout-PEX net\n"
    set inv [dict create]
    dict for {a b} $map { dict lappend inv $b $a }
    foreach n [lsort [dict keys $mt]] {
        set mv [dict get $mt $n]; set kv [dict get $kt $n]
        set r [expr {$mv == 0 ? "-" : [format %.3f [expr {$kv / $mv}]]}]
        set kk [expr {[dict exists $kinds $n] ? [join [lmap {a b} [dict get $kinds $n] {format "%s %.4f" $a $b}] {, }] : ""}]
        append t "$n [format %.4f $mv] [format %.4f $kv] $r | $kk | [expr {[dict exists $inv $n] ? [dict get $inv $n] : {}}]\n"
    }
    spit $log $t
    return [list 1 $mt $kt ""]
}

proc igdar::step_kpex {name} {
    set d [bdir $name]
    lassign [kpex_run $name $d] ok tab cpu
    if {!$ok} { return [result kpex $name 0 $tab] }
    if {[catch {kpex_load $name $d $tab} km]} { return [result kpex $name 0 $km] }
    lassign [kpex_compare $name {*}$km [file join $d kpex compare.txt]] ok mt kt err
    if {!$ok} { return [result kpex $name 0 $err] }
    lassign [kpex_verdict $name $mt $kt [kpex_listed $name]] ok det rows
    return [result kpex $name $ok $det $rows]
}

# A shape moved must move both tools' figure of its net the same way. BEFORE,
# AFTER: {magic kpex} per net totals. Returns {ok detail}.
proc igdar::kpex_move_verdict {net before after} {
    set d {}; set txt {}
    foreach i {0 1} tool {Magic KLayout-PEX} {
        set b [lindex $before $i]; set a [lindex $after $i]
        if {![dict exists $b $net] || ![dict exists $a $net]} { return [list 0 "no net $net in $tool's figures"] }
        set x [expr {[dict get $a $net] - [dict get $b $net]}]
        lappend d $x
        lappend txt "$tool [format %+.4f $x] fF ([format %.4f [dict get $b $net]] -> [format %.4f [dict get $a $net]])"
    }
    lassign $d dm dk
    set ok [expr {$dm * $dk > 0}]
    set how [expr {$ok ? "both [expr {$dm > 0 ? {up} : {down}}]" : ($dm == 0 || $dk == 0 ? "one tool's figure did not move" : "they move apart")}]
    return [list $ok "net $net: [join $txt {, }]: $how"]
}

# kpex-move CELL NET, in case mode (IGDAR_CASE: a copy of the cell with a shape
# moved, built by the layout step): KLayout-PEX on the copy, both tools' totals
# of NET against the cell's real ones (build/cells: its kpex step); printed only
proc igdar::kpex_move {cell net} {
    if {[case_dir] eq ""} { die "kpex-move: set IGDAR_CASE to the case folder of the moved shape" }
    set real [file join $::root build cells $cell]
    if {[catch {kpex_load $cell $real [file join $real kpex ${cell}_kpex.txt]} km0]} { die "kpex-move: the real cell: $km0" }
    set d [bdir $cell]
    lassign [kpex_run $cell $d] ok tab cpu
    if {!$ok} { puts "IGDAR kpex-move $cell FAIL $tab"; return 0 }
    if {[catch {kpex_load $cell $d $tab} km1]} { puts "IGDAR kpex-move $cell FAIL $km1"; return 0 }
    set fig {}
    foreach km [list $km0 $km1] what {real copy} {
        lassign [kpex_compare $cell {*}$km] ok mt kt err
        if {!$ok} { puts "IGDAR kpex-move $cell FAIL the $what: $err"; return 0 }
        lappend fig [list $mt $kt]
    }
    lassign [kpex_move_verdict $net {*}$fig] ok det
    puts "IGDAR kpex-move $cell [expr {$ok ? {PASS} : {FAIL}}] $det (the copy of [string map [list $::root/ {}] [case_dir]] against build/cells/$cell)"
    return $ok
}

# A planted case of the kpex gate (tests/cases/kpex/*.txt): the verdict code on
# a copy of a cell's real figures (build/cells/<cell>: Magic's C-only netlist
# and KLayout-PEX's table of the kpex step) with one change; printed only.
# Lines:
#   cell NAME
#   scale magic|kpex net N to R   that tool's capacitances on N times the factor
#                                 that makes its total of N R times the other's
#   add magic N M FF              a capacitor N-M in Magic's netlist (N a net
#                                 KLayout-PEX lacks)
#   listed FILE                   listed nets from FILE, not tests/cases/kpex/listed.txt
#   moved magic|kpex net N F      instead of the net verdict, the move verdict
#                                 from the real figures to a copy with that
#                                 tool's capacitances on N times F (one line a tool)
proc igdar::kpex_case {file} {
    set cell ""; set ops {}; set lf ""; set moved {}
    foreach l [split [slurp $file] \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        switch -- [lindex $l 0] {
            cell   { set cell [lindex $l 1] }
            listed { set lf [file join $::root [lindex $l 1]] }
            scale - add { lappend ops $l }
            moved  { lappend moved [lrange $l 1 end] }
            default { die "$file: unknown line '$l'" }
        }
    }
    cell $cell kind
    set d [file join $::root build cells $cell]
    if {[catch {kpex_load $cell $d [file join $d kpex ${cell}_kpex.txt]} km]} { die "kpex-case: $km" }
    lassign $km k m
    set k0 $k; set m0 $m
    foreach op $ops {
        switch -- [lindex $op 0] {
            add {
                lassign $op - - a b v
                dict lappend m caps [list $a $b all $v]
                foreach n [list $a $b] { if {$n ni [dict get $m nets]} { dict lappend m nets $n } }
            }
            scale {
                lassign $op - tool - net - r
                lassign [kpex_netmap $k $m] map un
                lassign [kpex_totals $k $m $map] mt kt
                if {![dict exists $mt $net]} { die "$file: no net $net in $cell" }
                # the part of the total on NET's capacitances scales, the rest (Magic's
                # nwell term) stays: factor = (target - rest) / part
                set i [expr {$tool eq "kpex"}]
                set self [lindex [list $mt $kt] $i]; set other [lindex [list $kt $mt] $i]
                set km0 [list $m $k]
                set km0 [lreplace $km0 $i $i [kpex_scale_net [lindex $km0 $i] $tool $net 0.0 $map]]
                set rest [dict get [lindex [kpex_totals [lindex $km0 1] [lindex $km0 0] $map] $i] $net]
                set f [expr {($r * [dict get $other $net] - $rest) / ([dict get $self $net] - $rest)}]
                if {$i} { set k [kpex_scale_net $k kpex $net $f $map] } else { set m [kpex_scale_net $m magic $net $f $map] }
            }
        }
    }
    set planted [concat $ops [lmap x $moved {string cat "moved " $x}]]
    set what [expr {[llength $planted] ? "planted: [join $planted {; }] in a copy of build/cells/$cell's figures" : "build/cells/$cell's figures"}]
    if {[llength $moved]} {
        lassign [kpex_netmap $k $m] map un
        set k1 $k; set m1 $m
        foreach mv $moved {
            lassign $mv tool - net f
            if {$tool eq "kpex"} { set k1 [kpex_scale_net $k1 kpex $net $f $map] } else { set m1 [kpex_scale_net $m1 magic $net $f $map] }
        }
        set fig {}
        foreach kk [list $k $k1] mm [list $m $m1] {
            lassign [kpex_compare $cell $kk $mm] ok mt kt err
            if {!$ok} { puts "IGDAR kpex-move $cell FAIL $err ($what)"; return 0 }
            lappend fig [list $mt $kt]
        }
        lassign [kpex_move_verdict $net {*}$fig] ok det
        puts "IGDAR kpex-move $cell [expr {$ok ? {PASS} : {FAIL}}] $det ($what)"
        return $ok
    }
    lassign [kpex_compare $cell $k $m] ok mt kt err
    set rows {}
    if {$ok} { lassign [kpex_verdict $cell $mt $kt [kpex_listed $cell $lf]] ok err rows }
    if {$lf ne ""} { append what ", listed nets from [string map [list $::root/ {}] $lf]" }
    puts "IGDAR kpex $cell [expr {$ok ? {PASS} : {FAIL}}] $err ($what)"
    foreach r $rows { puts "  UNMET [row_text $r]" }
    return $ok
}

# TABLE (kpex_table or kpex_magic, of TOOL kpex or magic) with every
# capacitance on net NET (Magic's name; MAP names KLayout-PEX's) times F
proc igdar::kpex_scale_net {table tool net f map} {
    set out {}
    foreach c [dict get $table caps] {
        set ends [lrange $c 0 1]
        if {$tool eq "kpex"} { set ends [lmap x $ends {expr {[dict exists $map $x] ? [dict get $map $x] : $x}}] }
        if {$net in $ends} { lset c 3 [expr {[lindex $c 3] * $f}] }
        lappend out $c
    }
    dict set table caps $out
    return $table
}
