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
    flows      {results/spec-compare-*.result results/bias-rows-*.result}
    libverify  {results/libverify-*.result}
}
set all {}
foreach {n pats} $stages {
    set fs {}
    foreach p $pats { set fs [concat $fs [glob -nocomplain -directory $b {*}$p]] }
    set ts [lsort -integer [lmap f $fs {file mtime $f}]]
    lappend all [list $n [llength $ts] [lindex $ts 0] [lindex $ts end]]
}
set t0 [lindex [lsort -integer [lmap s $all {expr {[lindex $s 2] eq "" ? 1e12 : [lindex $s 2]}}]] 0]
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
