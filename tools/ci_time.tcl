#!/usr/bin/env tclsh
# Per-stage timing of a finished `make test` run, from the result files' times.
# Usage: tclsh tools/ci_time.tcl BUILD_DIR TOTAL_WALL_SECONDS CORES > reports/ci_time.md
lassign $argv b total cores
set stages {
    schematic  {cells/*/schematic.result}
    layout     {cells/*/layout.result}
    drc        {cells/*/drc.result}
    lvs        {cells/*/lvs.result}
    lefcheck   {cells/*/lefcheck.result}
    pexcheck   {cells/*/pexcheck.result}
    kpex       {kpex/lvs.done cells/*/kpex.result}
    sim        {sim/*/*.done}
    char       {char/*/*.dat}
    liberty    {views/lib/*.lib}
    views/sta/resim {results/views-*.result results/sta-*.result results/resim-*.result}
    abut/tapnet {results/abut-*.result results/tapnet-*.result}
    damage     {results/damage-*.result results/inside-*.result results/xor-*.result}
    block      {results/block-*-igdar_block.result}
    datapath   {results/block-*-igdar_dp_*.result results/datapath-*.result}
    montecarlo {results/mc-*.result}
    faults     {results/fault-*.result}
    cases      {results/cli-*.result results/synthcase-*.result}
    gatecases  {results/gatecase-*.result}
    flows      {results/spec-compare-*.result results/bias-rows-*.result results/models-check-*.result}
}
set all {}
foreach {n pats} $stages {
    set fs {}
    foreach p $pats { set fs [concat $fs [glob -nocomplain -directory $b {*}$p]] }
    set ts [lsort -integer [lmap f $fs {file mtime $f}]]
    lappend all [list $n [llength $ts] [lindex $ts 0] [lindex $ts end]]
}
set t0 [lindex [lsort -real [lmap s $all {expr {[lindex $s 2] eq "" ? 1e12 : [lindex $s 2]}}]] 0]
puts "# CI time\n"
puts "Measured by \`tools/ci_time.tcl\` on a clean clone: \`time taskset -c 0,1 bash .ci/run\`"
puts "($cores cores). Total wall time: **[format %.0f $total] s** ([format %.1f [expr {$total/60.0}]] min).\n"
puts "Stages overlap (make -j$cores runs them side by side); the columns give when the first"
puts "and the last result of each stage was written, in seconds after the first one.\n"
puts "| stage | results | first s | last s |\n|---|---|---|---|"
foreach s $all {
    lassign $s n c a z
    if {$c == 0} { puts "| $n | 0 | - | - |"; continue }
    puts "| $n | $c | [expr {$a - $t0}] | [expr {$z - $t0}] |"
}

# Per-step profile from BUILD_DIR/profile.txt (tools/stepshell, make's SHELL):
# one line per recipe line, "START WALL CPU RC COMMAND". A step is the script a
# line runs and its first argument (igdar.tcl char, damage.tcl spacing, ...).
set pf [file join $b profile.txt]
if {![file exists $pf]} { puts "\n(no $pf: no per-step profile)"; exit 0 }
set h [open $pf]; set lines [split [string trim [read $h]] \n]; close $h
set tot 0.0; set steps [dict create]; set long {}
foreach l $lines {
    if {![regexp {^(\S+) (\S+) (\S+) (\S+) (.*)$} $l -> st wall cpu rc cmd]} continue
    set k other
    if {[regexp {(?:^|[ /])([A-Za-z0-9_]+)\.(?:tcl|py)\M(?: +([a-z][a-z0-9_-]*))?} $cmd -> scr arg]} {
        set k [string trim "$scr $arg"]
    } elseif {[regexp {^\s*(\S+)} $cmd -> w]} { set k [file tail $w] }
    set tot [expr {$tot + $cpu}]
    dict update steps $k e {
        if {![info exists e]} { set e {0 0.0 0.0} }
        lassign $e n c m
        set e [list [incr n] [expr {$c + $cpu}] [expr {max($m, $wall)}]]
    }
    lappend long [list $cpu $wall $cmd]
}
puts "\n## Per-step profile\n"
puts "From \`build/profile.txt\` (every recipe line's wall and CPU time, written by"
puts "\`tools/stepshell\`, make's SHELL). CPU of all steps: **[format %.0f $tot] s**; on $cores cores"
puts "the run cannot end before [format %.0f [expr {$tot / $cores}]] s.\n"
puts "| step | runs | CPU s | share | longest run s |\n|---|---|---|---|---|"
foreach {k e} [lsort -stride 2 -index {1 1} -real -decreasing $steps] {
    lassign $e n c m
    if {$c < 0.005 * $tot} continue
    puts "| $k | $n | [format %.0f $c] | [format %.1f [expr {100.0 * $c / max($tot, 1e-9)}]] % | [format %.1f $m] |"
}
puts "\n(steps under 0.5 % of the CPU left out)\n\nThe ten longest single runs:\n"
puts "| CPU s | wall s | command |\n|---|---|---|"
foreach r [lrange [lsort -index 0 -real -decreasing $long] 0 9] {
    lassign $r c w cmd
    puts "| [format %.0f $c] | [format %.0f $w] | `[string range $cmd 0 110]` |"
}
