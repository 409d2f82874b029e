# Magic batch: flat LVS-style extraction of ./$env(IGDAR_TOP).mag (one netlist,
# subcell nets merged), for checks that look across cell boundaries.
source [file join $env(IGDAR_TECH) layout.tcl]
foreach p $env(IGDAR_PATHS) { addpath $p }
load $env(IGDAR_TOP)
select top cell
flatten flat_$env(IGDAR_TOP)
load flat_$env(IGDAR_TOP)
extract do local
extract all
ext2spice lvs
ext2spice -o flat.spice
puts "IGDAR-OK flat"
quit -noprompt
