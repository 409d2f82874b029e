# Magic batch: read a merged GDS as written, run the full DRC style over the
# whole block, print the count and the first rules.
# env: IGDAR_GDS (file), IGDAR_TOP (top cell)
set top $env(IGDAR_TOP)
drc off
gds read $env(IGDAR_GDS)
load $top
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n [drc list count total]
if {$n eq ""} { set n 0 }
set why {}
foreach {w b} [drc listall why] { lappend why "$w x[llength $b]" }
puts "IGDAR-DRC $n"
puts "IGDAR-DRC-WHY [join [lrange $why 0 4] {; }]"
quit -noprompt
