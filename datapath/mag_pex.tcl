# Magic batch: a GDS as delivered (the datapath column, or a merged routed
# block) extracted for simulation: devices, wiring capacitance to substrate and
# coupling capacitance, written flat (every device and capacitor in one
# netlist, nets named after a pin: i0/Y). Wiring resistance is not extracted
# (see README). datapath/dp.tcl wraps the result in a subcircuit.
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
ext2spice hierarchy off
ext2spice -o ${top}_flat.spice
puts "IGDAR-OK pex"
quit -noprompt
