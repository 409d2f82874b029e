# Igdar pipeline procedures (tclsh). Each step reads sources under cells/ and
# tech/, writes under build/, and ends with one result line:
#   IGDAR <step> <what> PASS|FAIL <detail>
# A result file build/cells/<cell>/<step>.result holds the same line.

source [file join [file dirname [info script]] .. tech spec.tcl]

namespace eval igdar {
    variable cells          ;# dict: name -> {kind dir desc hvl ...}
    variable order {}       ;# cell names in registry order
    variable pdk
    # corner -> {lib tt temp 25 vdd 3.3 supply 3v3}: the Liberty corners of the spec
    variable corners [spec libcorners]
    # the function-sim corners (typical and slow of each supply)
    variable simcorners [spec simcorners]
}

# ---------------------------------------------------------------- environment
proc igdar::die {msg} { puts stderr "igdar: $msg"; exit 2 }

# Igdar is built for one kit, sky130A (the only one whose g5v0d10v5 devices,
# rules and decks it knows): PDK, where set, must name it.
# FULL: also import KLayout's Python module in each Python (0.3 s each); only
# the check-env step (run once per make parse) pays for that, every other step
# checks the kit's files and the tools' names (~1000 steps a CI run: ~10 CPU-min
# when every one imported it)
proc igdar::env_check {{full 0}} {
    variable pdk
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        die "PDK_ROOT is not set: point it at the open_pdks install holding sky130A"
    }
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne "sky130A"} {
        die "kit '$::env(PDK)' is not supported: Igdar's cells, rules and decks are sky130A's (set PDK=sky130A or unset it)"
    }
    set pdk [file join $::env(PDK_ROOT) sky130A]
    foreach f [list libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl \
                   libs.tech/klayout/drc/sky130A_mr.drc libs.tech/combined/sky130.lib.spice \
                   libs.tech/xschem/xschemrc libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef \
                   libs.tech/openlane/rules.openrcx.sky130A.min.calibre libs.tech/openlane/rules.openrcx.sky130A.nom.calibre \
                   libs.tech/openlane/rules.openrcx.sky130A.max.calibre] {
        if {![file exists [file join $pdk $f]]} { die "kit file missing: $pdk/$f" }
    }
    foreach t {magic netgen klayout xschem ngspice iverilog vvp yosys openroad sta python3 setarch} {
        if {[auto_execok $t] eq ""} { die "tool not found on PATH: $t" }
    }
    # (the block flow's RC rules are the kit's OpenRCX files above). The scripts'
    # GDS work needs KLayout's Python module, in python3 (which runs them) and in PYTHON_EXE
    if {!$full} return
    set pys [list python3]
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} { lappend pys $::env(PYTHON_EXE) }
    foreach py $pys {
        if {[catch {exec $py -c "import klayout.db" 2>@1} m]} { die "$py cannot import klayout.db: [string range $m 0 200]" }
    }
    # KLayout-PEX (the kpex step) in its virtual environment, at the pinned version
    # (kpex_python is scripts/kpex.tcl's, which igdar.tcl sources and the test
    # runners, reading results only, do not)
    if {[llength [info commands kpex_python]]} {
        set kpy [kpex_python]
        regexp -line {^klayout-pex==(\S+)} [slurp [file join $::root scripts kpex-requirements.txt]] -> pin
        if {[catch {exec $kpy -c "import klayout_pex.version as v; print(v.__version__)" 2>@1} m]} {
            die "KLayout-PEX not found: $kpy cannot import klayout_pex ([string range $m 0 120]); .ci/run installs it (a Python >= 3.12 venv in KPEX_VENV, default build/kpex-venv, with scripts/kpex-requirements.txt)"
        }
        if {[string trim $m] ne $pin} { die "KLayout-PEX [string trim $m] in $kpy, the kpex step wants $pin (scripts/kpex-requirements.txt; .ci/run reinstalls it)" }
    }
}

proc igdar::pdkfile {f} { variable pdk; return [file join $pdk $f] }

# ---------------------------------------------------------------- models
# The deck line that loads the kit's model section LIB. A process corner (tt,
# ss, ff, sf, fs) is the section as the kit writes it with its FET file cut to
# the two devices Igdar draws: models_fet.spice holds every FET of the kit (2 MB),
# and loading it cost ~4-7 s of CPU a deck against ~0.2 s for the cut (hundreds
# of decks a CI run). Written once per section into build/models/. A netlist with
# any other kit FET fails in ngspice (unknown subcircuit), never silently. The
# Monte Carlo sections (mc, *_mm) load whole: their random draws follow the order
# of all the kit's parameters, so a cut would change every sample. The
# models-check step (make test) runs one deck both ways and compares them.
namespace eval igdar { variable model_fets {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5} }
proc igdar::models {lib} {
    variable model_fets
    set kit [pdkfile libs.tech/combined]
    if {$lib eq "mc" || [string match *_mm $lib]} { return ".lib [file join $kit sky130.lib.spice] $lib\n" }
    set d [file join $::root build models]
    set f [file join $d $lib.spice]
    if {![file exists $f]} {
        if {![regexp "\n\.lib $lib\n(.*?)\n\.endl $lib" [slurp [file join $kit sky130.lib.spice]] -> sec]} {
            error "the kit's sky130.lib.spice has no section $lib"
        }
        file mkdir $d
        set cut [file join $d fets.spice]
        if {![file exists $cut]} {
            set m [slurp [file join $kit continuous models_fet.spice]]
            set t "* The kit's continuous/models_fet.spice cut to [join $model_fets {, }] (scripts/lib.tcl igdar::models); do not edit\n"
            foreach dev $model_fets {
                if {![regexp -indices "\n\\.subckt\\s+$dev\\s" $m ab]} { error "no .subckt $dev in the kit's models_fet.spice" }
                set a [expr {[lindex $ab 0] + 1}]
                set b [string first "\n.ends $dev" $m $a]
                if {$b < 0} { error "no .ends $dev in the kit's models_fet.spice" }
                append t [string range $m $a [string first \n $m [expr {$b + 1}]]]
            }
            spit $cut.[pid] $t
            file rename -force $cut.[pid] $cut
        }
        set t "* The kit's section $lib with its FET models cut (scripts/lib.tcl igdar::models); do not edit\n"
        set n 0
        foreach l [split $sec \n] {
            if {[regexp {^\.include\s+(\S+)} $l -> inc]} {
                if {$inc eq "continuous/models_fet.spice"} { set l ".include $cut"; incr n } else { set l ".include [file join $kit $inc]" }
            }
            append t $l\n
        }
        if {$n != 1} { error "the kit's section $lib does not include continuous/models_fet.spice once" }
        spit $f.[pid] $t
        file rename -force $f.[pid] $f
    }
    return ".include $f\n"
}

# models-check: one deck (igdar__nand2_1's R+C netlist, both inputs pulsed, 6 ns)
# at each process corner of the spec, run once with the kit's whole section and
# once with igdar::models' cut; every sample of both outputs must agree within
# models_tol (1 uV: the same equations on the same parameters give the same
# numbers; a parameter lost or changed in the cut moves them by millivolts).
namespace eval igdar { variable models_tol 1e-6 }
proc igdar::models_verdict {full cut} {
    variable models_tol
    set worst 0.0; set at ""
    dict for {k vs} $full {
        if {$k eq "time"} continue
        if {![dict exists $cut $k]} { return [list 0 "no $k in the cut's run"] }
        foreach a $vs b [dict get $cut $k] {
            if {$a eq "" || $b eq ""} { return [list 0 "$k: the runs differ in length"] }
            if {abs($a - $b) > $worst} { set worst [expr {abs($a - $b)}]; set at $k }
        }
    }
    set txt "worst difference [format %.3g $worst] V[expr {$at eq "" ? "" : " ($at)"}], limit [format %g $models_tol] V"
    return [list [expr {$worst <= $models_tol}] $txt]
}
proc igdar::step_models_check {} {
    set cell igdar__nand2_1
    set libs [lsort -unique [lmap {k c} $igdar::corners {dict get $c lib}]]
    set d [file join $::root build models check]
    file mkdir $d
    set bad {}; set det {}
    foreach lib $libs {
        set c [lindex [lmap {k c} $igdar::corners {expr {[dict get $c lib] eq $lib ? $c : [continue]}}] 0]
        set vdd [dict get $c vdd]
        set w {}
        foreach how {full cut} {
            set t "* models-check $lib ($how)\n"
            append t [expr {$how eq "full" ? ".lib [pdkfile libs.tech/combined/sky130.lib.spice] $lib\n" : [models $lib]}]
            append t ".temp [dict get $c temp]\n.include [file join [bdir $cell] ${cell}_pex.spice]\nVdd vdd 0 $vdd\n"
            append t "Va a 0 PWL(0 0 1n 0 1.2n $vdd 4n $vdd 4.2n 0)\nVb b 0 PWL(0 $vdd 2n $vdd 2.2n 0 3n 0 3.2n $vdd)\nCy y 0 5f\n"
            append t [inst_line x1 $cell [file join [bdir $cell] ${cell}_pex.spice] [dict create A a B b Y y VPWR vdd VGND 0 VPB vdd VNB 0]]\n
            set out [file join $d ${lib}_$how.txt]
            file delete $out
            append t ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\ntran 0.01n 6n 0 0.01n\nwrdata $out v(y) i(Vdd)\nquit\n.endc\n.end\n"
            lassign [ngspice_in $d ${lib}_$how $t] - log
            if {![file exists $out]} { return [result models-check $lib 0 "ngspice ($how) failed: [string range $log end-300 end]"] }
            dict set w $how [read_wrdata $out]
        }
        lassign [models_verdict [dict get $w full] [dict get $w cut]] ok txt
        lappend det "$lib $txt"
        if {!$ok} { lappend bad $lib }
    }
    return [result models-check kit [expr {![llength $bad]}] "[expr {[llength $bad] ? "cut differs at [join $bad {, }]: " : ""}][join $det {; }]"]
}

# ---------------------------------------------------------------- registry
# cells/<fn>/cell.tcl lines: cell NAME -kind K -desc TEXT ?-hvl NAME? ?-period NS?
#   ?-supply {3v3 5v0}?: the supplies the cell is made for (default both; 3v3 = 3.0-3.6 V,
#   5v0 = 4.5-5.5 V); a corner's supply follows from its VDD (corner_supply)
#   ?-tol5 F?: the level limit at 5v0 corners of a reduced-swing cell (default -tol)
#   ?-bias {PIN BIASCELL BIASPIN}?: PIN is an analogue bias input fed by BIASCELL's
#   BIASPIN (one bias cell serves a row); every bench instantiates that cell for it
proc igdar::load_registry {} {
    variable cells
    variable order
    set cells [dict create]
    foreach f [lsort [glob -nocomplain [file join $::root cells * cell.tcl]]] {
        set dir [file dirname $f]
        set fh [open $f]; set body [read $fh]; close $fh
        foreach line [split $body \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {[lindex $line 0] ne "cell"} { die "$f: unknown line '$line'" }
            set name [lindex $line 1]
            set opts [dict create kind logic desc "" hvl "" period 10 dir $dir seq "" tol 0.10 func {} enable "" latch {} bias {} mirror {} supply {3v3 5v0} tol5 {}]
            foreach {k v} [lrange $line 2 end] { dict set opts [string range $k 1 end] $v }
            if {[dict get $opts kind] ni {logic tap fill tie decap bias}} {
                die "$f: cell $name has unknown kind [dict get $opts kind]"
            }
            foreach ext {sch sym tcl} {
                if {![file exists [file join $dir $name.$ext]]} { die "cell $name: missing $dir/$name.$ext" }
            }
            foreach v [dict get $opts supply] {
                if {$v ni {3v3 5v0}} { die "$f: cell $name has unknown supply '$v' (3v3, 5v0)" }
            }
            dict set cells $name $opts
            lappend order $name
        }
    }
    case_overlay
    dict for {name opts} $cells {
        set b [dict get $opts bias]
        if {![llength $b]} continue
        lassign $b pin bcell bpin
        if {[llength $b] != 3 || ![dict exists $cells $bcell] || [dict get $cells $bcell kind] ne "bias"} {
            die "cell $name: -bias wants {PIN BIASCELL BIASPIN} naming a cell of kind bias, got '$b'"
        }
    }
}

# the supply class of a corner (3v3, 5v0), as the spec's libcorners give it
proc igdar::corner_supply {corner} {
    variable corners
    if {![dict exists $corners $corner]} { die "unknown corner $corner (have [dict keys $corners])" }
    return [dict get $corners $corner supply]
}
# the bounds of a supply class from the spec: {lo nom hi} in V (3v3: 2.97 3.30 3.63)
proc igdar::supply_bounds {v} {
    set s [spec supplies]
    if {![dict exists $s $v]} { die "unknown supply '$v' (have [dict keys $s])" }
    set nom [dict get $s $v nom]; set tol [dict get $s $v tol]
    return [lmap x [list [expr {$nom * (1 - $tol)}] $nom [expr {$nom * (1 + $tol)}]] {format %.2f $x}]
}
# the registry's cells made for CORNER's supply, in registry order
proc igdar::cells_at {corner} {
    variable order
    set v [corner_supply $corner]
    return [lmap c $order {expr {$v in [cell $c supply] ? $c : [continue]}}]
}
# a cell's level limit at CORNER (-tol5 at 5v0 corners where given)
proc igdar::tol_at {name corner} {
    if {[corner_supply $corner] eq "5v0" && [cell $name tol5] ne ""} { return [cell $name tol5] }
    return [cell $name tol]
}

proc igdar::cell {name key} {
    variable cells
    if {![dict exists $cells $name]} { die "unknown cell '$name' (see cells/*/cell.tcl)" }
    return [dict get $cells $name $key]
}

proc igdar::bdir {name} {
    set d [file join $::root build cells $name]
    if {[case_dir] ne "" && [dict exists $::igdar::cells $name] && [dict get $::igdar::cells $name case]} {
        set d [file join [case_build] $name]
    }
    file mkdir $d
    return $d
}

# Case mode, for the planted cases of the gate table (tests/gates.tcl): with
# IGDAR_CASE naming a folder (relative to the repository root) that holds
# replacement sources for some cells (files named as in cells/<family>/), those
# cells are read from a copy of their family folder with the case's files laid
# over it and built under build/gatecases/<case>/<cell>; every other cell is the
# one already built. Results go to build/gatecases/<case>/results only, never
# into build/results or build/cells.
proc igdar::case_dir {} {
    if {![info exists ::env(IGDAR_CASE)] || $::env(IGDAR_CASE) eq ""} { return "" }
    set d [file join $::root $::env(IGDAR_CASE)]
    if {![file isdirectory $d]} { die "IGDAR_CASE: no folder $d" }
    return $d
}
proc igdar::case_build {} { return [file join $::root build gatecases [file tail [case_dir]]] }
proc igdar::case_overlay {} {
    variable cells
    set cd [case_dir]
    dict for {name opts} $cells { dict set cells $name case 0 }
    if {$cd eq ""} return
    set n 0
    dict for {name opts} $cells {
        if {![llength [glob -nocomplain -directory $cd $name.*]]} continue
        set src [file join [case_build] src [file tail [dict get $opts dir]]]
        if {![info exists laid($src)]} {
            file delete -force $src
            file mkdir [file dirname $src]
            file copy -force [dict get $opts dir] $src
            foreach f [glob -nocomplain -directory $cd *] {
                if {[file extension $f] eq ".edit"} {
                    case_edit $f [file join $src [file rootname [file tail $f]]]
                } else {
                    file copy -force $f $src
                }
            }
            set laid($src) 1
        }
        dict set cells $name dir $src
        dict set cells $name case 1
        incr n
    }
    if {!$n} { die "IGDAR_CASE: $cd holds no source of a registry cell" }
}

# A case's FILE.edit changes the cell's own FILE (already copied to TARGET) in
# place, so the case follows the cell instead of copying it: Tcl lines
#   replace OLD NEW        OLD must occur exactly once in the file
#   after ANCHOR TEXT      TEXT goes on new lines after the line holding ANCHOR
# (comments in the .edit say what the case damages and why).
proc igdar::case_edit {edit target} {
    set i [interp create -safe]
    foreach op {replace after} { interp alias $i $op {} igdar::case_edit_op $edit $target $op }
    interp eval $i [slurp $edit]
    interp delete $i
}
proc igdar::case_edit_op {edit target op old new} {
    set text [slurp $target]
    set at [string first $old $text]
    if {$at < 0 || [string first $old $text [expr {$at + 1}]] >= 0} {
        die "case edit [file tail $edit]: '$old' must occur exactly once in [file tail $target]"
    }
    if {$op eq "replace"} {
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    } else {
        set eol [string first \n $text $at]
        set text [string replace $text $eol $eol "\n$new\n"]
    }
    spit $target $text
}

# A step's verdict: one line "IGDAR step what PASS|FAIL detail", printed and
# written to its result file. UNMET: rows (igdar::row) of what this step found
# short of the spec without failing it (a condition a cell does not claim, a
# damage variant noted as not caught, a limit a report only mentions); each
# follows as an "UNMET ..." line, and tests/run.tcl lists them all.
proc igdar::result {step what ok detail {unmet {}}} {
    set line "IGDAR $step $what [expr {$ok ? {PASS} : {FAIL}}] $detail"
    puts $line
    set text $line\n
    foreach r $unmet {
        if {[llength $r] != 4} { error "igdar::result: an UNMET row wants {what where number limit}, got '$r'" }
        append text "UNMET [join $r \t]\n"
        puts "  UNMET [row_text $r]"
    }
    if {[case_dir] ne ""} {
        file mkdir [file join [case_build] results]
        spit [file join [case_build] results $step-$what.result] $text
    } elseif {[dict exists $::igdar::cells $what] && [regexp {^(schematic|layout|drc|lvs|lefcheck|pexcheck|kpex|sim-.*|char-.*)$} $step]} {
        spit [file join [bdir $what] $step.result] $text
    } else {
        file mkdir [file join $::root build results]
        spit [file join $::root build results $step-$what.result] $text
    }
    return $ok
}
# An UNMET row: what is short, where (cell, condition, file), the number seen
# and the limit or request it falls short of.
proc igdar::row {what where number limit} {
    foreach x [list $what $where $number $limit] {
        if {[string match *\t* $x] || [string match *\n* $x]} { error "igdar::row: no tabs or newlines in '$x'" }
    }
    return [list $what $where $number $limit]
}
proc igdar::row_text {r} {
    lassign $r what where number limit
    return "$what | $where | $number | limit: $limit"
}

proc igdar::run {args} {
    # run a command, return {status output}
    set st [catch {exec {*}$args 2>@1} out]
    return [list $st $out]
}

# Run ngspice on the deck file DECKF with the deck's folder as working folder
# (ngspice writes bsim4v5.out and any relative output there, never into the
# caller's folder), one thread. Returns {status output}, as run.
proc igdar::ngspice_deck {deckf} {
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd [file dirname $deckf]
    set r [run ngspice -b [file tail $deckf]]
    cd $here
    return $r
}

# Write TEXT as DIR/NAME.cir and run it (ngspice_deck), its output in DIR/NAME.log.
# Whether the run did what it should is the caller's to judge from the log and
# its files. Returns {seconds log error}; error is "" when ngspice exited 0.
proc igdar::ngspice_in {dir name text} {
    set cir [file join $dir $name.cir]
    spit $cir $text
    set t0 [clock milliseconds]
    lassign [ngspice_deck $cir] st out
    spit [file join $dir $name.log] $out
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $out [expr {$st ? "ngspice exited abnormally" : ""}]]
}

# Magic's extraction sums parasitics in hash-table order, and its hash keys are
# addresses: with address-space randomisation a capacitance's last printed digit
# and the order of the R/C lines change from run to run (seen on drlatch:
# 0.28352f / 0.28353f), which moved the 5th decimal of Liberty values between
# two clean builds.  Run under `setarch -R` (randomisation off for Magic only):
# three runs then gave byte-identical netlists.  Where the kernel or a seccomp
# profile refuses it, Magic runs as before (and the committed views may differ
# from a rebuild in the last digit).
proc igdar::magic_cmd {} {
    variable magic_cmd
    if {![info exists magic_cmd]} {
        set arch [exec uname -m]
        set magic_cmd [list magic]
        if {[auto_execok setarch] ne "" && ![catch {exec setarch $arch -R true}]} {
            set magic_cmd [list setarch $arch -R magic]
        }
    }
    return $magic_cmd
}

proc igdar::magic {script dir env} {
    foreach {k v} $env { set ::env($k) $v }
    set ::env(IGDAR_TECH) [file join $::root tech]
    set rc [pdkfile libs.tech/magic/sky130A.magicrc]
    set cwd [pwd]; cd $dir
    lassign [run {*}[magic_cmd] -dnull -noconsole -rcfile $rc $script] st out
    cd $cwd
    set f [open [file join $dir [file rootname [file tail $script]].log] w]; puts $f $out; close $f
    return $out
}

proc igdar::slurp {f} { set h [open $f]; set s [read $h]; close $h; return $s }
proc igdar::spit {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }

# ---------------------------------------------------------------- schematic
proc igdar::step_schematic {name} {
    set d [bdir $name]
    set src [file join [cell $name dir] $name.sch]
    # xschem started in parallel with no ~/.xschem (a fresh HOME) sometimes exits 1
    # without a netlist; the folder made first, and undo kept in memory, it does not
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} { catch {file mkdir [file join $::env(HOME) .xschem]} }
    set cwd [pwd]; cd [cell $name dir]
    lassign [run xschem -n -s -q -x --rcfile [pdkfile libs.tech/xschem/xschemrc] \
                 --tcl {set top_is_subckt 1; set lvs_netlist 1; set undo_type memory} -o $d -N ${name}_sch.spice $src] st out
    cd $cwd
    set net [file join $d ${name}_sch.spice]
    if {![file exists $net] || ![regexp -line "^\\.subckt $name " [slurp $net]]} {
        return [result schematic $name 0 "xschem netlist failed: [string range $out 0 300]"]
    }
    return [result schematic $name {*}[schematic_verdict [slurp $net] $name]]
}
# A netlist from a schematic with a wire or label missing still comes out:
# the device pin gets a net of its own (netN) and a port may be left unused.
# So every net a device pin is on must reach another pin or a port, and (in a
# cell with devices) every port must reach a device. Returns {ok detail}.
proc igdar::schematic_verdict {text name} {
    if {![regexp -line "^\\.subckt $name (.*)$" $text -> ports]} { return [list 0 "no .subckt $name"] }
    set use [dict create]
    set ndev 0
    foreach l [split $text \n] {
        if {![regexp {^X\S+\s+(.*)$} $l -> rest]} continue
        incr ndev
        set toks [lmap t $rest {expr {[string match *=* $t] ? [continue] : $t}}]
        foreach n [lrange $toks 0 end-1] { dict incr use $n }
    }
    set bad {}
    dict for {n k} $use { if {$k < 2 && $n ni $ports} { lappend bad "$n reaches one device pin only" } }
    if {$ndev} { foreach p $ports { if {![dict exists $use $p]} { lappend bad "port $p reaches no device" } } }
    if {[llength $bad]} { return [list 0 "[llength $bad] dangling: [join [lrange $bad 0 3] {; }]"] }
    return [list 1 "$ndev devices, every device pin and port connected"]
}

# ports of a subckt in a spice file: list of names; PININFO gives directions
proc igdar::subckt_ports {file name} {
    set s [slurp $file]
    if {![regexp -line "^\\.subckt $name (.*)$" $s -> ports]} { error "no .subckt $name in $file" }
    return $ports
}
proc igdar::pin_dirs {name} {
    set s [slurp [file join [bdir $name] ${name}_sch.spice]]
    set dirs [dict create]
    if {[regexp -line {^\*\.PININFO (.*)$} $s -> info]} {
        foreach p $info { lassign [split $p :] n d; dict set dirs $n $d }
    }
    return $dirs
}

# ---------------------------------------------------------------- layout
proc igdar::step_layout {name} {
    set d [bdir $name]
    foreach f [glob -nocomplain -directory $d *.mag *.ext *.gds *_lvs.spice *_pex.spice *_cap.spice] { file delete $f }
    set out [magic [file join $::root scripts mag_cell.tcl] $d \
                 [list IGDAR_CELL $name IGDAR_LAYOUT [file join [cell $name dir] $name.tcl]]]
    set ok [expr {[string match "*IGDAR-OK $name layout*" $out]
                  && [file exists [file join $d $name.gds]]
                  && [file exists [file join $d ${name}_pex.spice]]
                  && [file exists [file join $d ${name}_cap.spice]]}]
    if {!$ok} {
        regexp {IGDAR-ERROR[^\n]*} $out msg
        if {![info exists msg]} { set msg [string range $out end-400 end] }
        return [result layout $name 0 $msg]
    }
    if {[catch {pex_views $d $name} err]} { return [result layout $name 0 "R+C netlist: $err"] }
    lassign [cell_size $name] w h
    return [result layout $name 1 "[format %.2f $w] x [format %.2f $h] um"]
}

# Magic writes coupling capacitors in hash order, which changes from run to run
# (and with the build path); ngspice's sums then differ in the last bits and a
# Liberty value on a rounding edge flipped its 5th decimal. Put every capacitor
# in one order (nodes sorted within the line, lines sorted, renumbered) so the
# same layout always gives the same deck. The values themselves also move: Magic
# sums a node's area and fringe parts in that hash order, so a capacitor's 6th
# digit changes between runs (measured: igdar__ctree4_1's VNB-a_771_108.n1
# 1.56462f in one clean build, 1.56463f in another, flipping ten Liberty values).
# Each value is rounded to 4 significant digits (0.1 % , far below the
# extraction's own accuracy), which that noise no longer reaches.
proc igdar::canon_pex {f} {
    set caps {}
    set head {}
    set tail {}
    foreach l [split [string trimright [slurp $f] \n] \n] {
        if {[regexp {^C\d+ (\S+) (\S+) (\S+)$} $l -> a b v]} {
            set num 0
            if {[regexp {^([-+0-9.eE]+)([a-zA-Z]*)$} $v -> num unit]} {
                set num [expr {double([format %.4g $num])}]
                set v $num$unit
            }
            lappend caps [list {*}[lsort [list $a $b]] $num $v]
        } elseif {![llength $caps]} { lappend head $l } else { lappend tail $l }
    }
    set k -1
    set out [join $head \n]
    foreach c [lsort -index 1 [lsort -index 0 [lsort -index 2 -real $caps]]] {
        append out "\nC[incr k] [lindex $c 0] [lindex $c 1] [lindex $c 3]"
    }
    if {[llength $tail]} { append out \n[join $tail \n] }
    spit $f $out\n
}

# ---------------------------------------------------------------- R+C netlist
# Magic 8.3.629's extresist gets the capacitance of the nets it turns into
# resistor networks wrong, and ext2spice writes what it is given (measured on
# every cell against the C-only netlist of the same extraction): extresist gives
# such a net the sum of its coupling capacitors as capacitance to substrate,
# spread over the network's nodes in proportion to their conductor area (the
# rnode values of <cell>.res.ext), and leaves out the net's own substrate C.
# On a port net ext2spice then writes the .ext substrate C, those node C to
# substrate and the coupling capacitors as well: every coupling counted twice
# (inv_1's Y 0.61 fF against 0.38 fF). An internal net extresist renames away
# ("killnode") loses its substrate C and every coupling, only the node C stay
# (ndrc4_1's MOS-NDR node 0.89 fF against 1.48 fF). So the R+C netlist keeps
# extresist's devices and resistors and takes its capacitors, each once, from
# the C-only netlist (<cell>_cap.spice), placed on the networks' nodes so:
#  - a net without a network keeps its capacitors on its one node, and so does
#    the substrate (VNB in a row cell). A well (VPB: a net that is only ever a
#    device's body; its network is the well resistance from the taps to the
#    bodies) spreads its C to the substrate over its nodes as below and keeps
#    every coupling on its port node. Couplings spread over VPB's subnodes kicked
#    the PMOS bodies through the well resistance on every edge (ctree4_1's tt
#    characterisation deck: 10567 Newton iterations for its first 40 ns instead
#    of 2787; 2783 with them on the VPB port). A cell's analogue bias input (the
#    registry's -bias pin, NB: a quasi-static gate line the bias cell holds) is
#    kept so too: its couplings spread over NB's four gate subnodes made
#    ndrcb4_1's deck crawl (12 ns of its tt characterisation in 300 s; 30 ns in
#    28 s with them on NB, 26 s with extresist's netlist);
#  - a net with a network spreads each of its capacitors over the network's
#    nodes in equal shares (extresist's own per-node areas would put the C of a
#    long gate strap along it, but their sums are not the same from one build
#    path to another, see below);
#  - a coupling between two nets with networks is spread so over the nodes of
#    the one with fewer (a signal net against a rail: the signal net), each
#    piece ending on the other net's node nearest to it (.res.ext coordinates):
#    coupling is local (a rail couples to a gate strap only where the strap
#    runs), and this keeps the capacitor count near extresist's own (over both
#    nets' nodes, ctree4_1 got 3906 capacitors instead of 294 and the decks
#    slowed down).
# Each net's total and each pair's coupling then equal the C-only netlist's
# (the pexcheck step checks it on every cell).
proc igdar::pex_views {dir cell} {
    set pex [file join $dir ${cell}_pex.spice]
    set cap [file join $dir ${cell}_cap.spice]
    canon_pex $cap
    # a cell's analogue bias input (its registry -bias pin) is held like a well
    set held {}
    if {[info exists ::igdar::cells] && [dict exists $::igdar::cells $cell bias]} { set held [lindex [dict get $::igdar::cells $cell bias] 0] }
    pex_recount $pex $cap [file join $dir $cell.res.ext] [file join $dir $cell.ext] $held
    canon_pex $pex
}

# a SPICE capacitance (0.0558f, 1.2e-15) in fF
proc igdar::cap_fF {v} {
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$} $v -> n u]} { error "capacitance '$v' not understood" }
    set m [dict get {"" 1e15 f 1 p 1e3 n 1e6 u 1e9 a 1e-3} [string tolower $u]]
    return [expr {$n * $m}]
}

# the capacitor lines of a netlist TEXT: {{a b fF} ...}
proc igdar::cap_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {^[Cc]\S* (\S+) (\S+) (\S+)\s*$} $l -> a b v]} { lappend out [list $a $b [cap_fF $v]] }
    }
    return $out
}

# PEXF's capacitors replaced by CAPF's, spread over the networks of RESF (see above)
proc igdar::pex_recount {pexf capf resf extf {held {}}} {
    set caps [cap_lines [slurp $capf]]
    set capnets [dict create]
    foreach c $caps { dict set capnets [lindex $c 0] 1; dict set capnets [lindex $c 1] 1 }
    # the substrate and the wells (nets that are only ever a device's body) stay one
    # node each: their networks are the well resistance from the taps to the bodies
    set one [dict create]
    set sub ""
    if {[file exists $extf] && [regexp -line {^substrate "([^"]+)"} [slurp $extf] -> sub]} { dict set one $sub 1 }
    set chan [dict create]
    foreach l [split [slurp $pexf] \n] {
        if {![regexp {^[Xx]\S* (\S+) (\S+) (\S+) (\S+) } $l -> d g s b]} continue
        foreach t [list $d $g $s] { dict set chan [pex_base $t $capnets] 1 }
        lappend bodies [pex_base $b $capnets]
    }
    set well [dict create]
    foreach h $held { dict set well $h 1 }
    if {[info exists bodies]} { foreach b $bodies { if {![dict exists $chan $b] && $b ne $sub} { dict set well $b 1 } } }
    # net -> {{node share x y} ...}; a node "X.t3"/"X.n0" is on net X (or X#, an internal
    # net's name in the C-only netlist)
    set rn [dict create]
    if {[file exists $resf]} {
        foreach l [lsort [split [slurp $resf] \n]] {
            if {![regexp {^rnode "([^"]+)" \S+ (\S+) (\S+) (\S+)} $l -> n w x y]} continue
            set net [pex_base $n $capnets]
            if {![dict exists $capnets $net] || [dict exists $one $net]} continue
            # equal shares, not extresist's areas: those sums move in their 6th
            # digit with the build's path (Magic's hash order), and spread over the
            # nodes they flipped a capacitor's 4th digit and Liberty values with it
            # (ctree4_1 in two of four clean clones)
            dict lappend rn $net [list $n 1.0 $x $y]
        }
    }
    dict for {net nodes} $rn {
        set tot 0.0
        foreach n $nodes { set tot [expr {$tot + [lindex $n 1]}] }
        if {$tot <= 0} {
            set hub [lsearch -index 0 $nodes [string trimright $net #]]
            set k -1
            set nodes [lmap n $nodes {incr k; lreplace $n 1 1 [expr {$hub < 0 ? 1.0 : ($k == $hub)}]}]
            set tot [expr {$hub < 0 ? double([llength $nodes]) : 1.0}]
        }
        dict set rn $net [lmap n $nodes {lreplace $n 1 1 [expr {[lindex $n 1] / $tot}]}]
    }
    set put [dict create]
    foreach c $caps {
        lassign $c a b v
        set ra [expr {[dict exists $rn $a] ? [dict get $rn $a] : ""}]
        set rb [expr {[dict exists $rn $b] ? [dict get $rn $b] : ""}]
        # a well's C to the substrate spreads over its nodes, its couplings stay on its port
        if {[dict exists $well $a] && $b ne $sub} { set ra "" }
        if {[dict exists $well $b] && $a ne $sub} { set rb "" }
        if {$ra eq "" && $rb eq ""} { pex_put put $a $b $v; continue }
        # spread over A's nodes: A the one net with a network, or of two the one
        # with fewer nodes (B's name first on a tie)
        if {$ra eq "" || ($rb ne "" && ([llength $rb] < [llength $ra]
                                         || ([llength $rb] == [llength $ra] && [string compare $b $a] < 0)))} {
            lassign [list $a $b $ra $rb] b a rb ra
        }
        foreach n $ra {
            set nb [expr {$rb eq "" ? $b : [pex_nearest $n $rb]}]
            pex_put put [lindex $n 0] $nb [expr {$v * [lindex $n 1]}]
        }
    }
    # the netlist without extresist's capacitors, the new ones before .ends; every
    # node a capacitor lands on must be one of extresist's (a device, resistor or
    # port node, or a piece of metal it left floating with its capacitors)
    set keep {}
    set known [dict create]
    set k -1
    foreach l [split [string trimright [slurp $pexf] \n] \n] {
        if {[regexp {^[Cc]\S* (\S+) (\S+) } $l -> p q]} { dict set known $p 1; dict set known $q 1; continue }
        if {[regexp {^[Rr]\S* (\S+) (\S+) } $l -> p q]} { dict set known $p 1; dict set known $q 1 }
        if {[regexp {^([Xx]\S*|\.subckt \S+) (.*)$} $l -> - rest]} {
            foreach t $rest { if {![string match *=* $t]} { dict set known $t 1 } }
        }
        if {[string match -nocase .ends* $l]} {
            foreach {pair v} $put {
                foreach t $pair { if {![dict exists $known $t]} { error "capacitor on node $t, which [file tail $pexf] does not have" } }
                if {$v != 0} { lappend keep "C[incr k] [lindex $pair 0] [lindex $pair 1] [format %.6g $v]f" }
            }
            set put {}
        }
        lappend keep $l
    }
    if {[dict size $put]} { error "no .ends in [file tail $pexf]" }
    spit $pexf [join $keep \n]\n
}
proc igdar::pex_put {var a b v} {
    upvar 1 $var put
    set key [lsort [list $a $b]]
    if {![dict exists $put $key]} { dict set put $key 0.0 }
    dict set put $key [expr {[dict get $put $key] + $v}]
}
# the node of NODES ({name share x y}) nearest to N (ties: the first by name)
proc igdar::pex_nearest {n nodes} {
    lassign $n - - x y
    set best ""
    foreach m $nodes {
        set d [expr {(double([lindex $m 2]) - $x)**2 + (double([lindex $m 3]) - $y)**2}]
        if {$best eq "" || $d < $bd} { set best [lindex $m 0]; set bd $d }
    }
    return $best
}
# the net of an R+C node: "Y.t1" -> Y, "a_37_108.n0" -> a_37_108# when NETS (a dict
# of the C-only netlist's nets) names it so
proc igdar::pex_base {n nets} {
    set b [regsub {\.[tn]\d+$} $n {}]
    if {![dict exists $nets $b] && [dict exists $nets $b#]} { return $b# }
    return $b
}

# ---------------------------------------------------------------- pexcheck
# The netlist every bench simulates (<cell>_pex.spice) against Magic's C-only
# extraction of the same layout (<cell>_cap.spice), net by net: each net's total
# (C to substrate plus every coupling) and each coupling pair, subnodes of
# resistor networks merged back into their net, within pex_tol of the C-only
# value wherever either exceeds pex_floor. 3 %: the R+C netlist holds the same
# capacitors, only spread over subnodes and rounded to 4 digits, so anything
# beyond rounding is a capacitor lost or written twice (extresist's fault was
# +50 % to +110 % on the port nets); 0.1 fF: a tenth of the lightest Liberty
# load (1 fF) -- a smaller net or pair is not judged on its own, but still
# counts in the totals of the nets it touches.
namespace eval igdar { variable pex_tol 0.03; variable pex_floor 0.1 }

# per net and per pair sums of a netlist's capacitors: {nets pairs}; NAMES (a
# dict of net names) maps subnodes to their nets
proc igdar::pex_sums {text {names {}}} {
    set nets [dict create]; set pairs [dict create]
    foreach c [cap_lines $text] {
        lassign $c a b v
        set a [pex_base $a $names]; set b [pex_base $b $names]
        foreach n [lsort -unique [list $a $b]] {
            if {![dict exists $nets $n]} { dict set nets $n 0.0 }
            dict set nets $n [expr {[dict get $nets $n] + $v}]
        }
        set key [lsort [list $a $b]]
        if {![dict exists $pairs $key]} { dict set pairs $key 0.0 }
        dict set pairs $key [expr {[dict get $pairs $key] + $v}]
    }
    return [list $nets $pairs]
}

# KNOWN: {{net other fF} ...}, other "total" for the net's total: values the
# simulated netlist must hold as well. Returns {ok detail}.
proc igdar::pex_verdict {pextext captext {known {}}} {
    variable pex_tol; variable pex_floor
    lassign [pex_sums $captext] cn cp
    lassign [pex_sums $pextext $cn] pn pp
    set bad {}; set nn 0; set np 0
    set worst {0 ""}
    foreach {kind ref got} [list net $cn $pn coupling $cp $pp] {
        foreach k [lsort -unique [concat [dict keys $ref] [dict keys $got]]] {
            set r [expr {[dict exists $ref $k] ? [dict get $ref $k] : 0.0}]
            set g [expr {[dict exists $got $k] ? [dict get $got $k] : 0.0}]
            if {max(abs($r), abs($g)) <= $pex_floor} continue
            if {$kind eq "net"} { incr nn } else { incr np }
            set what "$kind [join $k -]"
            set dev [expr {$r == 0 ? 1e9 : $g / $r - 1}]
            if {abs($dev) > $pex_tol} {
                lappend bad "$what [format %.4f $g] fF, C-only [format %.4f $r] fF ([pex_pct $dev])"
            } elseif {abs($dev) >= abs([lindex $worst 0])} { set worst [list $dev $what] }
        }
    }
    set kn {}
    foreach e $known {
        lassign $e net other v
        set got [expr {$other eq "total" ? [pex_get $pn $net] : [pex_get $pp [lsort [list $net $other]]]}]
        set what [expr {$other eq "total" ? "net $net total" : "coupling $net-$other"}]
        set dev [expr {$v == 0 ? 1e9 : $got / $v - 1}]
        if {abs($dev) > $pex_tol} { lappend bad "$what [format %.4f $got] fF, known [format %.4f $v] fF ([pex_pct $dev])" }
        lappend kn "$what [format %.4f $got] fF (known [format %.4f $v])"
    }
    set lim "[expr {round($pex_tol * 100)}] % over $pex_floor fF"
    if {[llength $bad]} {
        return [list 0 "[llength $bad] off by more than $lim: [join [lrange $bad 0 3] {; }]"]
    }
    set w [expr {[lindex $worst 1] eq "" ? "" : ", worst [lindex $worst 1] [pex_pct [lindex $worst 0]]"}]
    set k [expr {[llength $kn] ? "; [join $kn {, }]" : ""}]
    return [list 1 "$nn nets and $np couplings over $pex_floor fF within [expr {round($pex_tol * 100)}] % of the C-only extraction$w$k"]
}
proc igdar::pex_get {d k} { return [expr {[dict exists $d $k] ? [dict get $d $k] : 0.0}] }
proc igdar::pex_pct {dev} { return [expr {$dev >= 1e8 ? "none in the C-only" : [format %+.2f%% [expr {100 * $dev}]]}] }

# the known nets of CELL in FILE (lines: cell net other|total fF)
proc igdar::pex_known {cell {file {}}} {
    if {$file eq ""} { set file [file join $::root tests cases pexcheck known.txt] }
    set out {}
    foreach l [split [slurp $file] \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        if {[llength $l] != 4} { error "$file: want 'cell net other|total fF', got '$l'" }
        if {[lindex $l 0] eq $cell} { lappend out [lrange $l 1 3] }
    }
    return $out
}

proc igdar::step_pexcheck {name} {
    set d [bdir $name]
    set pex [file join $d ${name}_pex.spice]; set cap [file join $d ${name}_cap.spice]
    foreach f [list $pex $cap] { if {![file exists $f]} { return [result pexcheck $name 0 "no [file tail $f] (run the layout step)"] } }
    return [result pexcheck $name {*}[pex_verdict [slurp $pex] [slurp $cap] [pex_known $name]]]
}

# A planted case of the pexcheck gate (tests/cases/pexcheck/*.txt): a copy of a
# cell's simulated netlist with the capacitors of one net or one coupling pair
# changed, judged by pex_verdict against the cell's real C-only netlist; the
# verdict printed only. Case file lines (nets as the C-only netlist names them):
#   cell NAME
#   scale net N F | scale pair N M F   every capacitor on N / between N and M times F
#   twice pair N M | drop pair N M     those capacitors written twice / left out
#   split pair N M                     each written as two halves
#   move pair N M                      all of them moved onto one subnode of each net
#   known FILE                         known values from FILE instead of known.txt
proc igdar::pexcheck_case {file} {
    set cell ""; set ops {}; set kf ""
    foreach l [split [slurp $file] \n] {
        if {[regexp {^\s*(#|$)} $l]} continue
        switch -- [lindex $l 0] {
            cell { set cell [lindex $l 1] }
            known { set kf [file join $::root [lindex $l 1]] }
            scale - twice - drop - split - move { lappend ops $l }
            default { die "$file: unknown line '$l'" }
        }
    }
    cell $cell kind
    set d [bdir $cell]
    set pexf [file join $d ${cell}_pex.spice]; set capf [file join $d ${cell}_cap.spice]
    foreach f [list $pexf $capf] { if {![file exists $f]} { die "pexcheck-case: no $f (make layout-$cell first)" } }
    set names [lindex [pex_sums [slurp $capf]] 0]
    set text [slurp $pexf]
    foreach op $ops {
        lassign $op how what n m f
        if {$what eq "net"} { set f $m; set m "" }
        foreach x [list $n $m] { if {$x ne "" && ![dict exists $names $x]} { die "$file: no net $x in [file tail $capf]" } }
        set out {}; set hit 0; set sub {}
        foreach l [split [string trimright $text \n] \n] {
            if {![regexp {^([Cc]\S*) (\S+) (\S+) (\S+)\s*$} $l -> id a b v]} { lappend out $l; continue }
            set ends [list [pex_base $a $names] [pex_base $b $names]]
            set on [expr {$what eq "net" ? ($n in $ends) : ([lsort $ends] eq [lsort [list $n $m]])}]
            if {!$on} { lappend out $l; continue }
            incr hit
            set c [cap_fF $v]
            switch -- $how {
                scale { lappend out "$id $a $b [format %.6g [expr {$c * $f}]]f" }
                twice { lappend out $l "${id}d $a $b $v" }
                drop  {}
                split { lappend out "$id $a $b [format %.6g [expr {$c / 2}]]f" "${id}s $a $b [format %.6g [expr {$c / 2}]]f" }
                move  { lappend sub $a $b $c }
            }
        }
        if {$how eq "move"} {
            # every piece onto the last subnode (by name) of each net
            set total 0.0; set na ""; set nb ""
            foreach {a b c} $sub {
                set total [expr {$total + $c}]
                foreach x [list $a $b] {
                    if {[pex_base $x $names] eq $n} { if {$x ne $n && ($na eq "" || $x > $na)} { set na $x } } elseif {$x ne $m && ($nb eq "" || $x > $nb)} { set nb $x }
                }
            }
            if {$na eq ""} { set na $n }; if {$nb eq ""} { set nb $m }
            set out [linsert $out end-1 "Cmoved $na $nb [format %.6g $total]f"]
        }
        if {!$hit} { die "$file: no capacitor on [join [concat $n $m] -] in [file tail $pexf]" }
        set text [join $out \n]\n
    }
    set cd [file join $::root build gatecases pexcheck]
    file mkdir $cd
    set copy [file join $cd [file rootname [file tail $file]]_pex.spice]
    spit $copy $text
    lassign [pex_verdict $text [slurp $capf] [pex_known $cell $kf]] ok det
    set what [expr {[llength $ops] ? "planted: [join $ops {; }] in a copy of" : "a copy of"}]
    if {$kf ne ""} { append what " [string map [list $::root/ {}] $pexf], known values from [string map [list $::root/ {}] $kf]" } else { append what " [string map [list $::root/ {}] $pexf]" }
    puts "IGDAR pexcheck $cell [expr {$ok ? {PASS} : {FAIL}}] $det ($what)"
    return $ok
}

# cell width/height from FIXED_BBOX of the saved .mag (internal units, 200/um)
proc igdar::cell_size {name} {
    set s [slurp [file join [bdir $name] $name.mag]]
    regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $s -> x0 y0 x1 y1
    regexp -line {^magscale (\d+) (\d+)} $s -> m1 m2
    # .mag units are lambda*magscale; sky130A lambda = 0.005 um * 2 / magscale
    set u [expr {0.01 * $m1 / $m2}]
    return [list [expr {($x1-$x0)*$u}] [expr {($y1-$y0)*$u}]]
}

# ---------------------------------------------------------------- DRC
# The cell between two TAP cells, checked by Magic drc(full) and the kit's
# KLayout deck (feol, beol, offgrid).
proc igdar::tap_cell {} {
    variable order
    foreach c $order { if {[cell $c kind] eq "tap"} { return $c } }
    die "no TAP cell registered"
}

proc igdar::step_drc {name} {
    set d [file join [bdir $name] drc]
    file mkdir $d
    set tap [tap_cell]
    set parts [expr {$name eq $tap ? [list $tap $tap] : [list $tap $name $tap]}]
    set top ${name}_in_taps
    lassign [drc_pair $top [list $parts] $d] nm nk msg
    return [result drc $name [drc_clean $nm $nk] "magic $nm klayout $nk$msg"]
}

# Place ROWS (list of lists of cell names) as abutting rows, odd rows flipped
# (MX) to share rails, run both DRC decks; returns {magic klayout firsterrors}.
# SHIFT {ROW K DX}: cells K.. of row ROW placed DX um off abutment (the
# abutment array's planted cases; scripts/mag_place_drc.tcl).
proc igdar::drc_pair {top rows d {shift {}}} {
    set out [place_rows $top $rows $d 1 $shift]
    if {![regexp {IGDAR-DRC (\d+)} $out -> nm]} {
        return [list -1 -1 " magic run failed: [string range $out end-300 end]"]
    }
    set msg ""
    regexp {IGDAR-DRC-WHY ([^\n]*)} $out -> why
    if {$nm > 0} { append msg "; magic: $why" }
    set nk [klayout_drc [file join $d $top.gds] $top [file join $d $top.lyrdb]]
    if {$nk > 0} { append msg "; klayout: [lyrdb_summary [file join $d $top.lyrdb]]" }
    if {$nk < 0} { append msg "; klayout run failed" }
    return [list $nm $nk $msg]
}
# The placement alone (CHECK 0: no DRC, no GDS) or with Magic's DRC count;
# returns Magic's output.
proc igdar::place_rows {top rows d check {shift {}}} {
    set paths {}
    foreach row $rows { foreach c $row { lappend paths [bdir $c] } }
    set paths [lsort -unique $paths]
    foreach f [glob -nocomplain -directory $d *.mag *.gds *.lyrdb] { file delete $f }
    spit [file join $d place.tcl] [list set rows $rows]\n[list set paths $paths]\n[list set top $top]\n[list set check $check]\n[list set shift $shift]\n
    return [magic [file join $::root scripts mag_place_drc.tcl] $d {}]
}
# The verdict of every DRC gate on placed cells (cell between taps, abutment
# array): both decks ran and neither reports an error.
proc igdar::drc_clean {nm nk} { return [expr {$nm == 0 && $nk == 0}] }

proc igdar::klayout_drc {gds top rdb} {
    file delete $rdb
    lassign [run klayout -b -r [pdkfile libs.tech/klayout/drc/sky130A_mr.drc] \
                 -rd input=$gds -rd topcell=$top -rd report=$rdb \
                 -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1] st out
    if {![file exists $rdb]} { return -1 }
    return [regexp -all {<item>} [slurp $rdb]]
}

proc igdar::lyrdb_summary {rdb} {
    set cnt [dict create]
    foreach {- c} [regexp -all -inline {<item>\s*<tags[^>]*>(?:[^<]*</tags>)?\s*<category>([^<]*)</category>} [slurp $rdb]] {
        dict incr cnt [string trim $c ']
    }
    set s {}
    dict for {k v} $cnt { lappend s "$k x$v" }
    return [join [lrange $s 0 5] ", "]
}

# ---------------------------------------------------------------- block DRC cases
# The block DRC gate's planted cases (flow/block.tcl and datapath/dp.tcl
# step_damage): two copies of a merged GDS in DIR, each with one isolated met1
# bar, one grid step narrower than met1's width rule and exactly at it
# (flow/gds_damage.py). Returns {past.gds at.gds description}.
proc igdar::met1_bars {gds top dir} {
    set past [file join $dir met1_past.gds]
    set at [file join $dir met1_at.gds]
    file delete $past $at
    lassign [run klayout -b -r [file join $::root flow gds_damage.py] -rd input=$gds -rd top=$top \
                 -rd past=$past -rd at=$at -rd width=[rule m1_w] -rd grid=[rule grid] -rd area=[rule m1_area]] st out
    if {![file exists $past] || ![file exists $at] || ![regexp {IGDAR-OK ([^\n]*)} $out -> desc]} {
        error "could not add the met1 bars to $gds: [string range $out 0 300]"
    }
    return [list $past $at $desc]
}
# Verdict over the two copies' DRC runs, each {magic klayout msg} as the
# blocks' drc_both returns it: the narrow bar must be reported by both decks
# as met1's width rule and nothing else (Magic met1.1, the deck m1.1), the bar
# at the rule by neither. WHERE: the bars' place, for the detail. Returns {ok detail}.
proc igdar::met1_bar_verdict {past at {where {}}} {
    lassign $past nm nk msg
    lassign $at am ak amsg
    set bad {}
    set mr {}; set kr {}
    regexp {; magic: (.*?)(?:; klayout|$)} $msg -> mw
    if {[info exists mw]} { foreach {- r} [regexp -all -inline {\(([^)]+)\) x\d+} $mw] { lappend mr $r } }
    regexp {; klayout: (.*)$} $msg -> kw
    if {[info exists kw]} { foreach {- r} [regexp -all -inline {(\S+) x\d+} $kw] { lappend kr $r } }
    set mr [lsort -unique $mr]; set kr [lsort -unique $kr]
    if {$nm <= 0 || $mr ne "met1.1"} { lappend bad "magic on the bar 1 grid step under the width rule: $nm errors, rules {$mr} (wanted met1.1 only)" }
    if {$nk <= 0 || $kr ne "m1.1"} { lappend bad "klayout on the bar 1 grid step under the width rule: $nk errors, rules {$kr} (wanted m1.1 only)" }
    if {![drc_clean $am $ak]} { lappend bad "the bar exactly at the width rule FAILS: magic $am klayout $ak$amsg" }
    if {[llength $bad]} { return [list 0 [join $bad {; }]] }
    return [list 1 "met1 bar [format %.3f [expr {[rule m1_w] - [rule grid]}]] um wide caught (magic $nm met1.1, klayout $nk m1.1), [format %.3f [rule m1_w]] um wide clean (magic 0, klayout 0)[expr {$where ne {} ? " (bar $where)" : {}}]"]
}

# ---------------------------------------------------------------- abutment
# Every ordered pair of row cells side by side (an Euler circuit of the
# complete digraph with loops), taps inserted so no diffusion is more than
# lu_dist from one, three rows: R0, MX (sharing VPWR), R0 (sharing VGND).
proc igdar::euler_sequence {names} {
    set n [llength $names]
    # Hierholzer on K_n with loops: from each node, the next unused edge
    for {set a 0} {$a < $n} {incr a} { set next($a) 0 }
    set stack [list 0]; set circ {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            set w $next($v); incr next($v)
            lappend stack $w
        } else {
            lappend circ $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lmap k [lreverse $circ] {lindex $names $k}]
}

# Insert a TAP wherever the run since the last one would pass the latch-up
# span (the sequence itself also holds the TAP beside every cell).
proc igdar::with_taps {seq} {
    set tap [tap_cell]
    set out [list $tap]
    set run 0.0
    set limit [expr {[rule tap_pitch_max] - [lindex [cell_size $tap] 0]}]
    foreach c $seq {
        set w [lindex [cell_size $c] 0]
        if {$c eq $tap} { set run 0.0 } elseif {$run + $w > $limit} { lappend out $tap; set run 0.0 }
        lappend out $c
        if {$c ne $tap} { set run [expr {$run + $w}] }
    }
    lappend out $tap
    return $out
}

# The abutment array: every ordered pair of CELLS (default: every registry
# cell) in three rows. Options, for the gate table's planted cases:
#   -cells LIST          the array of these cells only
#   -shift {L R DX}      where L is first followed by R in the first row, R and
#                        the rest of that row placed DX um off abutment (DX < 0:
#                        the pair overlaps by -DX; DX > 0: a slit of DX)
#   -print               the verdict line only, no result file (build/abut/case/)
proc igdar::step_abut {args} {
    variable order
    set o [dict create -cells $order -shift {} -print 0]
    for {set i 0} {$i < [llength $args]} {incr i} {
        set k [lindex $args $i]
        if {$k eq "-print"} { dict set o -print 1; continue }
        if {$k ni {-cells -shift} || $i + 1 >= [llength $args]} { die "abut: usage: abut ?-cells LIST? ?-shift {L R DX}? ?-print?" }
        dict set o $k [lindex $args [incr i]]
    }
    set cells [dict get $o -cells]
    foreach c $cells { cell $c kind }
    set real [expr {$args eq ""}]
    # a planted array: its own folder, named by its options (cases run in parallel)
    set tag [regsub -all {[^A-Za-z0-9_.-]+} "[lindex $cells 0]_[llength $cells]_[join [dict get $o -shift] _]" _]
    set d [file join $::root build abut {*}[expr {$real ? "" : [list case $tag]}]]
    file mkdir $d
    set seq [euler_sequence $cells]
    set n [llength $seq]
    set rows {}
    foreach off [list 0 [expr {$n/3}] [expr {2*$n/3}]] {
        lappend rows [with_taps [concat [lrange $seq $off end] [lrange $seq 0 [expr {$off-1}]]]]
    }
    set shift {}
    set what ""
    if {[llength [dict get $o -shift]]} {
        lassign [dict get $o -shift] l r dx
        set row [lindex $rows 0]
        for {set k 1} {$k < [llength $row]} {incr k} {
            if {[lindex $row [expr {$k-1}]] eq $l && [lindex $row $k] eq $r} break
        }
        if {$k >= [llength $row]} { die "abut -shift: no $l followed by $r in the first row" }
        set shift [list 0 $k $dx]
        if {$dx < 0} { set how "overlapping by [expr {-$dx}] um" } elseif {$dx > 0} { set how "$dx um apart" } else { set how "abutted" }
        set what "; $l|$r (row 0, cells $k.. moved $dx um): $how"
    }
    lassign [drc_pair abut_array $rows $d $shift] nm nk msg
    set cnt [llength [concat {*}$rows]]
    set ok [drc_clean $nm $nk]
    set det "[llength $cells] cells, $cnt placed in 3 rows$what; magic $nm klayout $nk$msg"
    if {[dict get $o -print]} {
        puts "IGDAR abut array [expr {$ok ? {PASS} : {FAIL}}] $det"
        return $ok
    }
    if {!$real} { die "abut: a planted array (-cells, -shift) is run with -print" }
    return [result abut array $ok $det]
}

# TAP ties the wells: in a flat extraction of tap|inv|tap, the inverter's
# PMOS body must be its source net (VPWR) and its NMOS body VGND. Placed in
# its own folder: the tap's build folder's tapnet/ (in case mode the case's).
proc igdar::step_tapnet {} {
    set tap [tap_cell]
    set inv igdar__inv_1
    set d [file join [bdir $tap] tapnet]
    file mkdir $d
    set top ${inv}_in_taps
    place_rows $top [list [list $tap $inv $tap]] $d 0
    file delete [file join $d flat.spice]
    set out [magic [file join $::root scripts mag_flat_ext.tcl] $d \
                 [list IGDAR_TOP $top IGDAR_PATHS [list [bdir $inv] [bdir $tap]]]]
    set f [file join $d flat.spice]
    if {![file exists $f]} { return [result tapnet $tap 0 "flat extraction failed"] }
    lassign [tapnet_verdict [slurp $f]] ok det
    return [result tapnet $tap $ok $det]
}
# {ok detail} of a flat netlist: exactly two devices, each body on its source
proc igdar::tapnet_verdict {text} {
    set ok 1; set seen {}
    foreach l [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__([np])fet} $l -> dr g s b t]} continue
        lappend seen "${t}fet body $b, source $s"
        if {$b ne $s} { set ok 0 }
    }
    if {[llength $seen] != 2} { set ok 0; lappend seen "[llength $seen] devices, not 2" }
    return [list $ok [join $seen {, }]]
}

# ---------------------------------------------------------------- LVS
proc igdar::step_lvs {name} {
    set d [bdir $name]
    set lay [file join $d ${name}_lvs.spice]
    set sch [file join $d ${name}_sch.spice]
    set rep [file join $d lvs.txt]
    file delete $rep
    # cells with no devices (tap, fill): netgen has nothing to compare, so
    # compare device count (zero on both sides) and the port set ourselves
    set sdev [regexp -all -line {^X} [slurp $sch]]
    if {$sdev == 0} {
        set ldev [regexp -all -line {^X} [slurp $lay]]
        set lp [lsort [subckt_ports $lay $name]]
        set sp [lsort [subckt_ports $sch $name]]
        set ok [expr {$ldev == 0 && $lp eq $sp}]
        return [result lvs $name $ok "no devices: layout $ldev devices, ports {$lp} vs {$sp}"]
    }
    lassign [run netgen -batch lvs "$lay $name" "$sch $name" \
                 [pdkfile libs.tech/netgen/sky130A_setup.tcl] $rep] st out
    return [result lvs $name {*}[lvs_verdict $rep $out]]
}

# netgen exits 0 on a mismatch: read its report. Property errors are failures
# (the kit's setup compares W and L within 1 %: a device 5 nm wider than its
# schematic is one at W < 0.5 um, not at W 0.75; tests/gates.tcl, lvs).
proc igdar::lvs_verdict {rep out} {
    if {![file exists $rep]} { return [list 0 "netgen wrote no report: [string range $out 0 200]"] }
    set r [slurp $rep]
    if {[string match "*Property errors were found*" $r]} {
        # name the first few: "DEV vs. DEV: w circuit1: 0.425 circuit2: 0.42 (delta=1.18%, cutoff=1%)"
        set pe {}
        foreach {- dev p} [regexp -all -inline -line {^(\S+ vs\. \S+):\n\s*(\S+ circuit1: .*)$} $r] {
            lappend pe "$dev [regsub -all {\s+} $p { }]"
        }
        return [list 0 "property errors[expr {[llength $pe] ? ": [join [lrange $pe 0 2] {; }]" : {}}]"]
    }
    if {[regexp {Final result: Circuits match uniquely\.} $r]} { return [list 1 "match"] }
    if {[regexp {Final result:[^\n]*} $r m]} { return [list 0 $m] }
    if {[regexp {Netlists do not match[^\n]*} $r m]} { return [list 0 $m] }
    return [list 0 "no final result in netgen report"]
}

# ---------------------------------------------------------------- simulation
# Vectors: inputs in pin order; logic cells default to every combination,
# walked forward then backward so every output switches both ways.
proc igdar::vectors {name ins} {
    set f [file join $::root tests cases vectors $name.vec]
    if {[file exists $f]} {
        set v {}
        foreach l [split [slurp $f] \n] {
            set l [string trim $l]
            if {$l eq "" || [string index $l 0] eq "#"} continue
            if {[string length $l] != [llength $ins]} { die "$f: vector '$l' is not [llength $ins] bits" }
            lappend v $l
        }
        return $v
    }
    set n [llength $ins]
    if {[cell $name seq] eq "latch"} {
        # a walk through all input combinations would move data and enable in
        # one step, where a latch has no defined result
        die "$name: a latch needs its vectors in $f (data and enable never in one step)"
    }
    if {[cell $name seq] in {ndr c}} {
        # C-element (ndr: inverted): from each settled state, every partial pattern of
        # k ones (k = 1..n-1, rotated subsets) must hold; all-equal must switch
        set zero [string repeat 0 $n]; set one [string repeat 1 $n]
        set v [list $zero]
        for {set k 1} {$k < $n} {incr k} {
            set part ""
            for {set b 0} {$b < $n} {incr b} { append part [expr {(($b - $k + $n) % $n) < $k ? 1 : 0}] }
            set comp [string map {0 1 1 0} $part]
            lappend v $part $one $comp $zero
        }
        return $v
    }
    set v {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s ""
        for {set b [expr {$n-1}]} {$b >= 0} {incr b -1} { append s [expr {($k >> $b) & 1}] }
        lappend v $s
    }
    return [concat $v [lreverse $v]]
}

# the cell's -bias pin ("" without -bias)
proc igdar::bias_pin {name} { return [lindex [cell $name bias] 0] }

# Logic inputs and outputs in pin order; a -bias pin is an analogue input, not a
# logic one (benches feed it from its bias cell, see bias_bench).
proc igdar::io {name} {
    set ins {}; set outs {}
    set bias [bias_pin $name]
    dict for {p d} [pin_dirs $name] {
        if {$p eq $bias} continue
        if {$d eq "I"} { lappend ins $p } elseif {$d eq "O"} { lappend outs $p }
    }
    return [list $ins $outs]
}

# The bias cell of a -bias cell in one bench, powered from VDDNET (not through the
# cell's own ammeter: one bias cell serves a row, its current is not the cell's).
# Returns {includes netlist netmap}; all three empty for a cell without -bias.
proc igdar::bias_bench {name tag vddnet} {
    set b [cell $name bias]
    if {![llength $b]} { return [list {} {} {}] }
    lassign $b pin bcell bpin
    set pex [file join [bdir $bcell] ${bcell}_pex.spice]
    if {![file exists $pex]} { error "$name: its bias cell $bcell is not extracted ($pex)" }
    set net ${tag}_$pin
    set t [inst_line bias_$tag $bcell $pex [dict create VPWR $vddnet VGND 0 VPB $vddnet VNB 0 $bpin $net]]\n
    return [list [list $pex] $t [dict create $pin $net]]
}

# Expected outputs from the Verilog model: one line per vector, one char per output.
proc igdar::model_outputs {name ins outs vecs} {
    set d [file join [bdir $name] sim]
    file mkdir $d
    set tb "`timescale 1ns/1ps\nmodule tb;\n"
    foreach p $ins { append tb "reg $p;\n" }
    foreach p $outs { append tb "wire $p;\n" }
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    append tb "$name dut ([join $conn ,]);\ninitial begin\n"
    foreach v $vecs {
        set k 0
        foreach p $ins { append tb "  $p = 1'b[string index $v $k];\n"; incr k }
        append tb "  #9 \$display(\"V %b\", {[join $outs ,]});\n  #1;\n"
    }
    append tb "  \$finish;\nend\nendmodule\n"
    # per process: two corners may ask for the same cell's model at once
    set tbv [file join $d tb_[pid].v]
    set tbx [file join $d tb_[pid].vvp]
    spit $tbv $tb
    set vfiles [glob [file join $::root cells * *.v]]
    lassign [run iverilog -g2012 -o $tbx $tbv {*}$vfiles] st out
    if {$st} { error "iverilog: $out" }
    lassign [run vvp -n $tbx] st out
    file delete $tbv $tbx
    set res {}
    foreach {- v} [regexp -all -inline -line {^V (\S+)$} $out] { lappend res $v }
    if {[llength $res] != [llength $vecs]} { error "model printed [llength $res] of [llength $vecs] vectors" }
    return $res
}

# Write the subckt instance line with nets named by the cell's port names.
proc igdar::inst_line {inst name file netmap} {
    set nets {}
    foreach p [subckt_ports $file $name] {
        if {[dict exists $netmap $p]} { lappend nets [dict get $netmap $p] } else { error "$name: port $p not driven" }
    }
    return "X$inst [join $nets] $name"
}

# One ngspice deck per corner holding every requested cell's bench: the
# models load once.  Returns dict cell -> {ok detail}.
proc igdar::sim_corner {corner names} {
    variable corners
    if {![dict exists $corners $corner]} { die "unknown corner $corner (have [dict keys $corners])" }
    # one deck per group: the quick logic cells together, each slow
    # state-holding cell alone (one long bench slows every cell in its deck)
    set d [file join $::root build sim $corner [expr {[llength $names] == 1 ? [lindex $names 0] : "group"}]]
    file mkdir $d
    set b [sim_bench $corner $names $d]
    dict with b {}
    spit [file join $d deck.spice] $deck
    file delete $data $acdata
    lassign [ngspice_deck [file join $d deck.spice]] st out
    spit [file join $d ngspice.log] $out
    set res [dict create]
    if {![file exists $data] && [llength $saves]} {
        foreach n $names { dict set res $n [list 0 "ngspice failed: [string range $out end-300 end]"] }
        return $res
    }
    set wave [expr {[llength $saves] ? [read_wrdata $data] : {}}]
    set ac [expr {[file exists $acdata] ? [read_wrdata $acdata] : {}}]
    dict for {name p} $plan { dict set res $name [sim_verdict $name $p $wave $ac $vdd $tend] }
    return $res
}

# The bench of CELLS at CORNER, its waveforms to be written under folder D
# (nothing is written here). Returns a dict: deck (the ngspice deck), plan
# (cell -> what sim_verdict judges: {logic OUTS EXPECTED PERIOD TOL INVERTED-OUTS},
# {tie OUTS}, {bias NODE}, {decap}), vdd, tend (ns), saves, isaves, data, acdata
# (the wrdata files of the transient and of the decaps' AC run).
proc igdar::sim_bench {corner names d} {
    variable corners
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set deck "* Igdar extracted-netlist check at $corner (generated)\n"
    append deck [models [dict get $c lib]]
    append deck ".temp [dict get $c temp]\n.option seed=1\n"
    append deck "Vdd vdd 0 $vdd\n"
    set tend 0
    set plan [dict create]
    set saves {}
    set isaves {}
    foreach name $names {
        set pex [file join [bdir $name] ${name}_pex.spice]
        append deck ".include $pex\n"
        set kind [cell $name kind]
        set map [dict create VPWR vdd VGND 0 VPB vdd VNB 0]
        lassign [bias_bench $name $name vdd] binc btxt bmap
        foreach f $binc { if {[string first ".include $f\n" $deck] < 0} { append deck ".include $f\n" } }
        append deck $btxt
        set map [dict merge $map $bmap]
        if {$kind eq "logic"} {
            lassign [io $name] ins outs
            set vecs [vectors $name $ins]
            set exp [model_outputs $name $ins $outs $vecs]
            set per [cell $name period]
            set tr 0.2
            foreach p $ins {
                set k [lsearch $ins $p]
                set pwl "0 0"
                set t 0
                set prev ""
                foreach v $vecs {
                    set lvl [expr {[string index $v $k] ? $vdd : 0}]
                    if {$prev ne "" && $lvl != $prev} { append pwl " ${t}n $prev [expr {$t+$tr}]n $lvl" } elseif {$prev eq ""} { set pwl "0 $lvl" }
                    set prev $lvl
                    set t [expr {$t + $per}]
                }
                append deck "V${name}_$p ${name}_$p 0 PWL($pwl)\n"
                dict set map $p ${name}_$p
            }
            set drv {}
            foreach p $outs {
                dict set map $p ${name}_$p
                # load: 10 fF, the anchor's comparison load
                append deck "C${name}_$p ${name}_$p 0 10f\n"
                lappend saves ${name}_$p
                if {[cell $name tol] > 0.10} {
                    # a reduced-swing output must still drive our inverter to the rails
                    set inv igdar__inv_1
                    set ipex [file join [bdir $inv] ${inv}_pex.spice]
                    append deck ".include $ipex\n"
                    append deck [inst_line ${name}_${p}_inv $inv $ipex [dict create VPWR vdd VGND 0 VPB vdd VNB 0 A ${name}_$p Y ${name}_${p}_r]]\n
                    append deck "C${name}_${p}_r ${name}_${p}_r 0 10f\n"
                    lappend saves ${name}_${p}_r
                    lappend drv $p
                }
            }
            set tend [expr {max($tend, [llength $vecs] * $per)}]
            dict set plan $name [list logic $outs $exp $per [tol_at $name $corner] $drv]
        } elseif {$kind eq "tie"} {
            lassign [io $name] ins outs
            foreach p $outs {
                dict set map $p ${name}_$p
                # stated load: 10 uA pulled against the tie level, plus 10 fF
                set to [expr {$p eq "HI" ? 0 : "vdd"}]
                if {$p eq "HI"} {
                    append deck "I${name}_$p ${name}_$p 0 DC 10u\n"
                } else {
                    append deck "I${name}_$p vdd ${name}_$p DC 10u\n"
                }
                append deck "C${name}_$p ${name}_$p 0 10f\n"
                lappend saves ${name}_$p
            }
            dict set plan $name [list tie $outs]
        } elseif {$kind eq "bias"} {
            # stated DC test (-mirror {PW PL NW NL} in cell.tcl): the bias output
            # gates one NMOS unit (NW/NL) with its drain at 1.0 V, near the limiter's
            # operating point; it must carry the current of one input PMOS (PW/PL,
            # gate low, drain at 1.0 V like an input near the NDR peak) within 10 %,
            # and the output sit between 0.8 and 2.2 V
            lassign [cell $name mirror] pw pl nw nl
            if {$nl eq ""} { die "$name: a bias cell needs -mirror {PW PL NW NL} in its cell.tcl" }
            foreach {side node} [list p ${name}_pd n ${name}_nd] {
                append deck "V${name}_$side ${node}s 0 1.0\n"
                append deck "V${name}_${side}am ${node}s $node 0\n"
            }
            append deck "X${name}_p ${name}_pd 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=$pw l=$pl\n"
            append deck "X${name}_n ${name}_nd ${name}_NB 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=$nw l=$nl\n"
            foreach p [dict keys [pin_dirs $name]] { if {![dict exists $map $p]} { dict set map $p ${name}_$p } }
            lappend saves ${name}_NB
            lappend isaves V${name}_pam V${name}_nam
            dict set plan $name [list bias ${name}_NB]
        } elseif {$kind eq "decap"} {
            # its own supply with a 1 MHz current probe: C = I / (2 pi f V)
            set map [dict create VPWR ${name}_vp VGND 0 VPB ${name}_vp VNB 0]
            append deck "V${name}_s ${name}_vp 0 DC $vdd AC 1\n"
            dict set plan $name [list decap]
        } else {
            continue
        }
        append deck [inst_line $name $name $pex $map]\n
    }
    set tend [expr {max($tend, 20)}]
    set data [file join $d out.txt]
    set acdata [file join $d ac.txt]
    append deck ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=6\n"
    append deck "tran 0.02n ${tend}n\n"
    if {[llength $saves]} { append deck "wrdata $data [join [concat [lmap s $saves {string cat "v($s)"}] [lmap s $isaves {string cat "i($s)"}]]]\n" }
    set decaps [dict keys [dict filter $plan script {k v} {expr {[lindex $v 0] eq "decap"}}]]
    if {[llength $decaps]} {
        append deck "op\nac lin 1 1meg 1meg\n"
        append deck "wrdata $acdata [join [lmap n $decaps {string cat "imag(i(V${n}_s))"}]]\n"
    }
    append deck "quit\n.endc\n.end\n"
    return [dict create deck $deck plan $plan vdd $vdd tend $tend saves $saves isaves $isaves data $data acdata $acdata]
}

# The verdict on one cell of a bench: P its plan entry (sim_bench), WAVE the
# transient waveforms and AC the decaps' AC run (read_wrdata dicts), VDD in V,
# TEND in ns. Returns {ok detail}. The sim calls it on ngspice's output; the
# gate cases (tests/gates.tcl) on synthetic waveforms (judge_sim).
proc igdar::sim_verdict {name p wave ac vdd tend} {
    switch [lindex $p 0] {
        logic { return [level_verdict $name $p $wave $vdd] }
        tie   {
            set o [lindex $p 1 0]
            return [tie_verdict $o [sample $wave ${name}_$o [expr {$tend * 1e-9}]] $vdd]
        }
        bias  {
            set t [expr {$tend * 1e-9}]
            return [bias_verdict [lindex $p 1] [sample $wave [lindex $p 1] $t] \
                        [expr {abs([isample $wave V${name}_pam $t])}] [expr {abs([isample $wave V${name}_nam $t])}]]
        }
        decap {
            return [decap_verdict [expr {abs([lindex [dict get $ac "imag(i(V${name}_s))"] 0])}]]
        }
    }
    error "sim_verdict: unknown plan '[lindex $p 0]' for $name"
}

# Logic levels: at the end of every vector (0.5 ns before the next) each output
# the model drives must lie within TOL (the cell's limit at this corner, tol_at)
# of VDD from its rail; behind a reduced-swing output, our inverter within 10 %.
proc igdar::level_verdict {name p wave vdd} {
    lassign $p - outs exp per tol drv
    set bad 0; set first ""
    set n 0
    set worst 0.0; set rworst 0.0
    for {set k 0} {$k < [llength $exp]} {incr k} {
        set t [expr {(($k + 1) * $per - 0.5) * 1e-9}]
        set e [lindex $exp $k]
        set j 0
        foreach o $outs {
            set want [string index $e $j]; incr j
            if {$want ni {0 1}} continue
            set v [sample $wave ${name}_$o $t]
            incr n
            set err [expr {$want ? ($vdd - $v) / $vdd : $v / $vdd}]
            set worst [expr {max($worst, $err)}]
            if {$err > $tol} {
                incr bad
                if {$first eq ""} { set first "vector $k: $o=[format %.3f $v] V ([format %.1f [expr {100 * $err}]] % of VDD from its rail), model $want" }
            }
            if {$o in $drv} {
                # the inverter behind it: full rail within 10 % (a level
                # checked of its own, so counted in n as well as in bad)
                incr n
                set r [sample $wave ${name}_${o}_r $t]
                set rerr [expr {$want ? $r / $vdd : ($vdd - $r) / $vdd}]
                set rworst [expr {max($rworst, $rerr)}]
                if {$rerr > 0.10} {
                    incr bad
                    if {$first eq ""} { set first "vector $k: inverter after $o at [format %.3f $r] V ([format %.1f [expr {100 * $rerr}]] % of VDD from its rail)" }
                }
            }
        }
    }
    if {$n == 0} { return [list 0 "no output compared"] }
    if {$bad} {
        return [list 0 "$bad of $n levels off (output >[format %g [expr {100 * $tol}]]% of VDD from its rail[expr {[llength $drv] ? ", inverter behind >10%" : ""}]); first: $first"]
    }
    set extra [expr {[llength $drv] ? ", inverter behind restores full rail (worst [format %.1f [expr {100 * $rworst}]]%, limit 10%)" : ""}]
    return [list 1 "$n levels, worst output [format %.1f [expr {100*$worst}]]% of VDD from rail (limit [format %g [expr {100 * $tol}]]%)$extra"]
}

# Tie output O (HI or LO) at V under its 10 uA load: within 5 % of VDD of its rail.
proc igdar::tie_verdict {o v vdd} {
    set want [expr {$o eq "HI" ? 1 : 0}]
    set err [expr {$want ? ($vdd - $v) / $vdd : $v / $vdd}]
    return [list [expr {$err <= 0.05}] "$o = [format %.3f $v] V under 10 uA, [format %.1f [expr {100 * $err}]] % of VDD from its rail (limit 5% of VDD)"]
}

# Bias cell: the output NODE at VNB (V), the input PMOS current IP and the unit
# NMOS current IN (A): IN/IP within 1 +/- 0.10, VNB between 0.8 and 2.2 V.
proc igdar::bias_verdict {node vnb ip in} {
    set r [expr {$ip > 0 ? $in / $ip : 0}]
    set ok [expr {abs($r - 1.0) <= 0.10 && $vnb >= 0.8 && $vnb <= 2.2}]
    return [list $ok "$node = [format %.3f $vnb] V (0.8-2.2); unit NMOS [format %.2f [expr {$in * 1e6}]] uA / input PMOS [format %.2f [expr {$ip * 1e6}]] uA = [format %.3f $r] (1 +/- 0.10)"]
}

# Decap: I (A) the 1 MHz current of a 1 V AC supply: C = I / (2 pi f) above 1 fF.
proc igdar::decap_verdict {i} {
    set cap [expr {$i / (2 * 3.14159265 * 1e6) * 1e15}]
    return [list [expr {$cap > 1.0}] "C = [format %.2f $cap] fF at 1 MHz (limit: above 1 fF)"]
}

# The sim's verdict on waveforms not from ngspice (the gate cases of
# tests/gates.tcl): CELL's bench at CORNER planned as the sim plans it
# (sim_bench: the same outputs, model, periods and limits), FILE in ngspice's
# wrdata form (the transient's vectors; a decap's: its AC run), judged by
# sim_verdict. Prints the verdict line, writes no result file.
proc igdar::judge_sim {corner name file} {
    variable corners
    if {![dict exists $corners $corner]} { die "unknown corner $corner (have [dict keys $corners])" }
    cell $name kind
    if {[corner_supply $corner] ni [cell $name supply]} { die "$name is not made for [corner_supply $corner]" }
    if {![file exists $file]} { die "judge-sim: no file $file" }
    set b [sim_bench $corner [list $name] [file join $::root build gatecases judge-sim]]
    if {![dict exists $b plan $name]} { die "judge-sim: $name has no simulated check (kind [cell $name kind])" }
    set w [read_wrdata $file]
    lassign [sim_verdict $name [dict get $b plan $name] $w $w [dict get $b vdd] [dict get $b tend]] ok det
    puts "IGDAR sim-$corner $name [expr {$ok ? {PASS} : {FAIL}}] $det ([string map [list $::root/ {}] [file normalize $file]])"
    return $ok
}

proc igdar::read_wrdata {file} {
    set lines [split [string trim [slurp $file]] \n]
    set hdr [lindex $lines 0]
    set cols [dict create]
    foreach h $hdr { dict set cols $h {} }
    set names $hdr
    foreach l [lrange $lines 1 end] {
        set k 0
        foreach x $l { dict lappend cols [lindex $names $k] $x; incr k }
    }
    return $cols
}

# value of v(NODE) at time t: last saved point at or before t
proc igdar::sample {wave node t} {
    set key "v($node)"
    if {![dict exists $wave $key]} { set key [string tolower $key] }
    set ts [dict get $wave time]
    set vs [dict get $wave $key]
    set lo 0; set hi [expr {[llength $ts]-1}]
    while {$lo < $hi} {
        set mid [expr {($lo + $hi + 1) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi [expr {$mid - 1}] }
    }
    return [lindex $vs $lo]
}

# current through voltage source SRC at time t (as sample)
proc igdar::isample {wave src t} {
    set key "i($src)"
    if {![dict exists $wave $key]} { set key [string tolower $key] }
    dict set wave "v(__i)" [dict get $wave $key]
    return [sample $wave __i $t]
}

proc igdar::step_sim {corner names} {
    set ok 1
    # a cell runs only at the supplies it is made for (-supply)
    set v [corner_supply $corner]
    foreach name $names {
        if {$v ni [cell $name supply]} { puts "IGDAR sim-$corner $name SKIP made for [cell $name supply] only" }
    }
    set names [lmap n $names {expr {$v in [cell $n supply] ? $n : [continue]}}]
    if {![llength $names]} { return 1 }
    set res [sim_corner $corner $names]
    foreach name $names {
        if {![dict exists $res $name]} continue
        lassign [dict get $res $name] good detail
        set ok [expr {[result sim-$corner $name $good $detail] && $ok}]
    }
    return $ok
}

# ---------------------------------------------------------------- LEF
proc igdar::step_lefcheck {name} {
    set d [bdir $name]
    lassign [run python3 [file join $::root scripts lefcheck.py] [file join $d $name.lef] [file join $d $name.gds]] st out
    set first [lindex [split [string trim $out] \n] 0]
    return [result lefcheck $name [expr {$st == 0}] [expr {$st ? $first : [lindex [split [string trim $out] \n] end]}]]
}

# Generated views land in build/views; `make views-update` copies them into
# lef/ and lib/, and the views check compares the two.
proc igdar::site_lef {} {
    return "# Generated by `make views` from tech/rules.tcl; do not edit.
VERSION 5.7 ;
BUSBITCHARS \"\[\]\" ;
DIVIDERCHAR \"/\" ;
SITE igdar_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE [format %.3f [rule site_w]] BY [format %.3f [rule row_h]] ;
END igdar_site
END LIBRARY
"
}

proc igdar::step_lefviews {} {
    variable order
    set d [file join $::root build views lef]
    file mkdir $d
    # a cell taken out of the registry must not leave its LEF behind
    foreach f [glob -nocomplain -directory $d *.lef] { file delete $f }
    spit [file join $d igdar_site.lef] [site_lef]
    foreach c $order {
        set src [file join [bdir $c] $c.lef]
        if {![file exists $src]} { die "lefviews: no LEF for $c ($src)" }
        spit [file join $d $c.lef] "# Generated by `make views` (Magic lef write); do not edit.\n[slurp $src]"
    }
    puts "IGDAR lefviews written: [llength $order] cells + site in build/views/lef"
}

# committed views must equal the regenerated ones, file by file. GEN and COM:
# the folders holding the regenerated and the committed lef/ and lib/ (default
# build/views and the repository's own); given, the verdict is printed and no
# result written (the gate's cases, tests/elec_cases.tcl)
proc igdar::step_views_check {{gen {}} {com {}}} {
    set print [expr {$gen ne "" || $com ne ""}]
    if {$gen eq ""} { set gen [file join $::root build views] }
    if {$com eq ""} { set com $::root }
    set bad {}
    set n 0
    foreach sub {lef lib} {
        set g [lsort [lmap f [glob -nocomplain -directory [file join $gen $sub] *] {file tail $f}]]
        set c [lsort [lmap f [glob -nocomplain -directory [file join $com $sub] *] {file tail $f}]]
        foreach f $g { if {$f ni $c} { lappend bad "$sub/$f not committed" } }
        foreach f $c { if {$f ni $g} { lappend bad "$sub/$f not regenerated" } }
        foreach f $g {
            if {$f ni $c} continue
            incr n
            if {[slurp [file join $gen $sub $f]] ne [slurp [file join $com $sub $f]]} { lappend bad "$sub/$f differs" }
        }
    }
    set ok [expr {![llength $bad] && $n > 0}]
    set det [expr {[llength $bad] ? [join [lrange $bad 0 4] {; }] : "$n files equal"}]
    if {$print} {
        puts "IGDAR views committed [expr {$ok ? {PASS} : {FAIL}}] $det ([string map [list $::root/ {}] [file normalize $gen]] vs [string map [list $::root/ {}] [file normalize $com]])"
        return $ok
    }
    return [result views committed $ok $det]
}

# ---------------------------------------------------------------- OpenSTA
# Each Liberty must read with no error and no warning and time each case:
# tests/cases/sta_chain.v (every logic cell on one path, a virtual clock) and
# tests/cases/sta_latch.v with sta_latch.sdc (the latch clocked by its enable;
# the .sdc's "# expect: RE" lines must all match the report).
# Options (the gate's cases, tests/gates.tcl): -netlist FILE (its module named
# as the file) and -sdc FILE in place of the case's own, -print: the verdict
# printed, no result written (implied by -netlist and -sdc).
proc igdar::step_sta {libfile {case chain} args} {
    set print 0; set netlist ""; set sdc ""
    for {set i 0} {$i < [llength $args]} {incr i} {
        set k [lindex $args $i]
        switch -- $k {
            -netlist - -sdc {
                if {$i + 1 >= [llength $args]} { die "sta: $k wants a file" }
                set [string range $k 1 end] [file normalize [lindex $args [incr i]]]
                set print 1
            }
            -print  { set print 1 }
            default { die "sta: unknown option '$k' (-netlist FILE, -sdc FILE, -print)" }
        }
    }
    set ::env(IGDAR_LIB) $libfile
    set what [expr {$case in {chain chain_5v0} ? "sta" : "sta_$case"}]
    # the chain case at a 5v0 corner: its own netlist (cells made for 3v3 only left out)
    regexp {igdar__(.*)\.lib$} [file tail $libfile] -> corner
    if {$case eq "chain" && [info exists corner] && [dict exists $igdar::corners $corner] && [corner_supply $corner] eq "5v0"} {
        set case chain_5v0
    }
    set ::env(IGDAR_NETLIST) [expr {$netlist ne "" ? $netlist : [file join $::root tests cases sta_$case.v]}]
    set ::env(IGDAR_TOP) [file rootname [file tail $::env(IGDAR_NETLIST)]]
    if {$sdc eq ""} { set sdc [file join $::root tests cases sta_$case.sdc] }
    set ::env(IGDAR_SDC) [expr {[file exists $sdc] ? $sdc : ""}]
    if {$netlist ne ""} { set case [regsub {^sta_} $::env(IGDAR_TOP) {}] }
    set lib [file rootname [file tail $libfile]]
    if {![file exists $::env(IGDAR_NETLIST)]} {
        if {$print} { puts "IGDAR $what $lib FAIL no case $::env(IGDAR_NETLIST)"; return 0 }
        return [result $what $lib 0 "no case $::env(IGDAR_NETLIST)"]
    }
    lassign [run sta -no_init -no_splash -exit [file join $::root scripts sta_check.tcl]] st out
    set d [file join $::root build {*}[expr {$print ? {gatecases sta} : {sta}}]]
    file mkdir $d
    spit [file join $d $lib[expr {$print ? "_$::env(IGDAR_TOP)_[pid]" : ($case eq "chain" ? "" : "_$case")}].log] $out
    set issues [regexp -all -inline -line {^.*(?:Error|Warning|error|warning).*$} $out]
    set path [regexp {data arrival time} $out]
    set missing {}
    if {$::env(IGDAR_SDC) ne ""} {
        foreach {- re} [regexp -all -inline -line {^# expect: (.*)$} [slurp $sdc]] {
            if {![regexp -line -- $re $out]} { lappend missing $re }
        }
    }
    regexp {(-?[0-9.]+)\s+data arrival time} $out -> arr
    set ok [expr {$st == 0 && ![llength $issues] && $path && ![llength $missing]}]
    if {$ok} {
        set det "arrival [string trim $arr] ns through the $case case"
    } elseif {[llength $missing]} {
        set det "report lacks: [join $missing { | }]"
    } elseif {$st || [llength $issues]} {
        set det "[string range [join [lrange $issues 0 2] { | }] 0 300] (exit $st, path $path)"
    } else {
        set det "no path timed: the report of $::env(IGDAR_TOP) holds no data arrival time"
    }
    set used [lmap f [list $::env(IGDAR_NETLIST) $::env(IGDAR_SDC)] {expr {$f eq "" ? [continue] : [string map [list $::root/ {}] $f]}}]
    unset ::env(IGDAR_SDC)
    if {$print} {
        puts "IGDAR $what $lib [expr {$ok ? {PASS} : {FAIL}}] $det ([join $used {, }])"
        return $ok
    }
    return [result $what $lib $ok $det]
}

# ---------------------------------------------------------------- report
proc igdar::read_result {file} {
    if {![file exists $file]} { return [list MISSING "not run"] }
    set l [lindex [split [string trim [slurp $file]] \n] 0]
    if {![regexp {^IGDAR \S+ \S+ (PASS|FAIL) ?(.*)$} $l -> st det]} { return [list FAIL "unreadable result file $file"] }
    return [list $st $det]
}
# the UNMET rows a result file carries (a missing file: none)
proc igdar::read_unmet {file} {
    if {![file exists $file]} { return {} }
    set rows {}
    foreach l [split [slurp $file] \n] {
        if {[regexp {^UNMET (.*)$} $l -> r]} { lappend rows [split $r \t] }
    }
    return $rows
}

# The kit's hvl library is not installed here; its published figures (areas,
# delays, energies) come from the team's shared anchors, copied verbatim into
# tests/fixtures/ so a checkout is self-contained.
proc igdar::hvl_anchor {} { return [file join $::root tests fixtures sky130_fd_sc_hvl_anchor.csv] }

# hvl anchor: cell -> area (um2)
proc igdar::hvl_areas {} {
    set f [hvl_anchor]
    set a [dict create]
    if {![file exists $f]} { return $a }
    foreach l [lrange [split [string trim [slurp $f]] \n] 1 end] {
        set x [split $l ,]
        set w [lindex $x 1]; set h [lindex $x 2]
        if {$w ne "" && $h ne ""} { dict set a [lindex $x 0] [expr {$w * $h}] }
    }
    return $a
}

proc igdar::step_report {} {
    variable order
    variable corners
    set hvl [hvl_areas]
    set t "# Igdar cells\n\nGenerated by \`make report\` from build/ results; do not edit.\n"
    append t "Row 4.07 um (11 x 0.37), site 0.48 um. DRC: the cell between two TAP cells,\n"
    append t "Magic drc(full) / KLayout sky130A_mr.drc (feol, beol, offgrid). Sim: Magic R+C\n"
    append t "extracted netlist in ngspice against the Verilog model (levels within 10 % of\n"
    append t "the rails), or the stated test for tie/decap/bias cells; at 3.3 V and at 5 V (-supply in\n"
    append t "cells/*/cell.tcl; a cell not made for a supply is a row of make test's UNMET list).\n\n"
    set simks $igdar::simcorners
    append t "| cell | kind | sites | area um2 | DRC magic/klayout | LVS | [join [lmap k $simks {string cat "sim $k"}] { | }] | hvl cell | area / hvl |\n"
    append t "|---|---|---|---|---|---|[string repeat ---| [llength $simks]]---|---|\n"
    foreach c $order {
        set d [bdir $c]
        if {[file exists [file join $d $c.mag]]} {
            lassign [cell_size $c] w h
            set sites [expr {int(round($w / [rule site_w]))}]
            set area [format %.2f [expr {$w * $h}]]
        } else { set sites -; set area - }
        lassign [read_result [file join $d drc.result]] st det
        if {[regexp {magic (-?\d+) klayout (-?\d+)} $det -> m k]} { set drc "$m / $k" } else { set drc $st }
        lassign [read_result [file join $d lvs.result]] lst ldet
        set lvs [expr {$lst eq "PASS" ? ($ldet eq "match" ? "match" : "pass (no devices)") : "**$lst**"}]
        set sims {}
        foreach k $simks {
            lassign [read_result [file join $d sim-$k.result]] sst sdet
            if {[corner_supply $k] ni [cell $c supply]} {
                # an UNMET row of the test run (tests/unmet.tcl)
                lappend sims "not made for [corner_supply $k] (UNMET)"
            } elseif {[cell $c kind] in {tap fill}} {
                # no function: the check standing in for the sim is the tap well
                # connection (tap) or the abutment array (fill)
                set alt [expr {[cell $c kind] eq "tap" ? "tapnet-[tap_cell]" : "abut-array"}]
                lassign [read_result [file join $::root build results $alt.result]] ast adet
                lappend sims "[lindex [split $alt -] 0] [expr {$ast eq "PASS" ? "pass" : "**$ast**"}]"
            } elseif {$sst eq "PASS"} {
                lappend sims [expr {[cell $c kind] eq "logic" ? "pass" : $sdet}]
            } else { lappend sims "**$sst**" }
        }
        set hv [cell $c hvl]
        set ratio -
        if {$hv ne "" && [dict exists $hvl $hv] && $area ne "-"} {
            set ratio [format %.2f [expr {$area / [dict get $hvl $hv]}]]
        }
        append t "| $c | [cell $c kind] | $sites | $area | $drc | $lvs | [join $sims { | }] | [expr {$hv eq {} ? {-} : $hv}] | $ratio |\n"
    }
    foreach {f label} [list abut-array "Abutment array" tapnet-[tap_cell] "TAP well connection"] {
        lassign [read_result [file join $::root build results $f.result]] st det
        append t "\n$label: $st, $det\n"
    }
    file mkdir [file join $::root reports]
    spit [file join $::root reports cells.md] $t
    puts "IGDAR report cells PASS reports/cells.md"
}

# ---------------------------------------------------------------- spec for make
# The spec values the Makefile needs, as make assignments (build/spec.mk).
proc igdar::spec_mk {} {
    set t "# Generated from tech/spec.tcl by `tclsh scripts/igdar.tcl spec-mk`; do not edit.\n"
    foreach v [dict keys [spec supplies]] {
        set sim [lmap k [spec simcorners] {expr {[corner_supply $k] eq $v ? $k : [continue]}}]
        set lib [lmap k [dict keys [spec libcorners]] {expr {[corner_supply $k] eq $v ? $k : [continue]}}]
        append t "SPEC_SIMCORNERS_$v := $sim\nSPEC_LIBCORNERS_$v := $lib\n"
    }
    foreach k {mc_full_n mc_ci_n dp_mc_n dp_mc_ci_n} { append t "SPEC_[string toupper $k] := [spec $k]\n" }
    return [string trimright $t]
}

# ---------------------------------------------------------------- main
proc igdar::main {argv} {
    variable order
    set step [lindex $argv 0]
    set args [lrange $argv 1 end]
    if {$step eq "rule"} { puts [rule [lindex $args 0]]; return }
    if {$step eq "spec"} {
        if {[catch {spec [lindex $args 0]} v]} { die $v }
        puts $v
        puts "([spec_cite [lindex $args 0]])"
        return
    }
    if {$step eq "spec-check"} {
        # a spec file read as tech/spec.tcl is (its own cases: an entry with no
        # section, or one the specification does not have, stops with an error)
        set f [lindex $args 0]
        if {![file exists $f]} { die "spec-check: no file $f" }
        array unset ::igdar::S; array unset ::igdar::SEC
        if {[catch {uplevel #0 [list source $f]} err]} { die $err }
        puts "IGDAR spec-check [file tail $f] PASS [array size ::igdar::S] entries, each with its section"
        return
    }
    if {$step eq "spec-mk"} { puts [spec_mk]; return }
    env_check [expr {$step eq "check-env"}]
    load_registry
    # the steps that take a cell name: an unknown one stops here with a clear error
    if {$step in {lefcheck schematic layout drc lvs pexcheck kpex}} { cell [lindex $args 0] kind }
    if {$step eq "char"} { cell [lindex $args 1] kind }
    switch -- $step {
        check-env {
            set m [expr {[lindex [magic_cmd] 0] eq "setarch" ? "magic without address randomisation" : "magic WITH address randomisation (setarch -R refused): extraction may vary in the last digit"}]
            puts "IGDAR check-env PASS kit $::igdar::pdk; $m; KLayout-PEX in [kpex_python]"
        }
        list      { puts [join $order \n] }
        list-sim  { puts [join [lmap c $order {expr {[cell $c kind] in {logic tie decap bias} ? $c : [continue]}}] \n] }
        list-sim-fast - list-sim-slow {
            # ?SUPPLY?: only the cells made for it (3v3, 5v0)
            set v [lindex $args 0]
            set slow [expr {$step eq "list-sim-slow"}]
            puts [join [lmap c $order {expr {[cell $c kind] in {logic tie decap bias} && ([cell $c seq] ne "") == $slow
                                              && ($v eq "" || $v in [cell $c supply]) ? $c : [continue]}}] \n]
        }
        list-at { puts [join [cells_at [lindex $args 0]] \n] }
        list-bias { puts [join [lmap c $order {expr {[cell $c kind] eq "bias" ? $c : [continue]}}] \n] }
        report    { step_report }
        lefcheck  { step_lefcheck [lindex $args 0] }
        char      { step_char [lindex $args 0] [lindex $args 1] }
        lib       { step_lib [lindex $args 0] }
        resim     { step_resim [lindex $args 0] [lindex $args 1] }
        sta       {
            # sta LIB ?CASE? ?-netlist FILE? ?-sdc FILE? ?-print?
            set rest [lrange $args 1 end]
            set case chain
            if {[llength $rest] && ![string match -* [lindex $rest 0]]} { set case [lindex $rest 0]; set rest [lrange $rest 1 end] }
            step_sta [lindex $args 0] $case {*}$rest
        }
        compare   { step_compare_hvl }
        bench     { step_char_bench $args }
        lefviews  { step_lefviews }
        views-check {
            # ?GEN COM?: two folders holding lef/ and lib/ (the verdict printed only)
            if {[llength $args] ni {0 2}} { die "usage: igdar.tcl views-check ?GENERATED-FOLDER COMMITTED-FOLDER?" }
            step_views_check {*}$args
        }
        judge-sim {
            # the sim's verdict on given waveforms: CORNER CELL FILE (printed only)
            if {[llength $args] != 3} { die "usage: igdar.tcl judge-sim CORNER CELL WRDATA-FILE" }
            judge_sim {*}$args
        }
        schematic { step_schematic [lindex $args 0] }
        layout    { step_layout [lindex $args 0] }
        drc       { step_drc [lindex $args 0] }
        lvs       { step_lvs [lindex $args 0] }
        pexcheck  { step_pexcheck [lindex $args 0] }
        models-check { step_models_check }
        models-case {
            # a gate case: the tt run of models-check against itself with one
            # sample of v(y) moved by OFFSET volts (the verdict printed only)
            set f [file join $::root build models check tt_full.txt]
            if {![file exists $f]} { die "models-case: no $f (run models-check first)" }
            set full [read_wrdata $f]
            set vs [dict get $full v(y)]
            dict set cut v(y) [lreplace $vs 100 100 [expr {[lindex $vs 100] + [lindex $args 0]}]]
            lassign [models_verdict $full [dict merge $full $cut]] ok txt
            puts "IGDAR models-check case [expr {$ok ? "PASS" : "FAIL"}] v(y) moved by [lindex $args 0] V at one sample: $txt"
        }
        kpex      { step_kpex [lindex $args 0] }
        kpex-lvs  { step_kpex_lvs [expr {[llength $args] ? $args : $order}] }
        kpex-case {
            # a planted case of the kpex gate: FILE (the verdict printed only)
            if {[llength $args] != 1} { die "usage: igdar.tcl kpex-case tests/cases/kpex/CASE.txt" }
            kpex_case [file join $::root [lindex $args 0]]
        }
        kpex-move {
            # in case mode: CELL NET, the moved shape's copy against the real cell
            if {[llength $args] != 2} { die "usage: IGDAR_CASE=FOLDER igdar.tcl kpex-move CELL NET" }
            cell [lindex $args 0] kind
            kpex_move {*}$args
        }
        pexcheck-case {
            # a planted case of the pexcheck gate: FILE (the verdict printed only)
            if {[llength $args] != 1} { die "usage: igdar.tcl pexcheck-case tests/cases/pexcheck/CASE.txt" }
            pexcheck_case [file join $::root [lindex $args 0]]
        }
        abut      { step_abut {*}$args }
        tapnet    { step_tapnet }
        sim       {
            set names [lrange $args 1 end]
            if {![llength $names]} { set names $order }
            step_sim [lindex $args 0] $names
        }
        default { die "unknown step '$step'" }
    }
}
