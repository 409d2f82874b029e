# Magic batch: a GDS as delivered (the datapath column, or a merged routed
# block) extracted for simulation: devices, wiring capacitance to substrate and
# coupling capacitance, hierarchical (each of our cells a subcircuit with its
# own parasitics). Wiring resistance is not extracted (see README).
# env: IGDAR_GDS (file), IGDAR_TOP (top cell); run in the output folder
set top $env(IGDAR_TOP)
drc off
gds read $env(IGDAR_GDS)
load $top
select top cell
extract do local
extract do capacitance
extract do coupling
extract all
ext2spice default
ext2spice cthresh 0
ext2spice -o ${top}_pex.spice
puts "IGDAR-OK pex"
quit -noprompt
