# Magic batch: read a merged GDS as written, run the full DRC style over the
# whole block, print the count and the first rules.
# env: IGDAR_GDS (file), IGDAR_TOP (top cell)
set top $env(IGDAR_TOP)
drc off
gds read $env(IGDAR_GDS)
load $top
drc on
source [file join [file dirname [info script]] .. scripts mag_drc_count.tcl]
igdar_drc_count
quit -noprompt
