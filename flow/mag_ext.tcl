# Magic batch: read a merged GDS as written and extract it for LVS (devices
# and connectivity, hierarchical: our cells become subcircuits).
# env: IGDAR_GDS (file), IGDAR_TOP (top cell), IGDAR_EXTDIR (output folder)
set top $env(IGDAR_TOP)
cd $env(IGDAR_EXTDIR)
drc off
gds read $env(IGDAR_GDS)
load $top
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o ${top}_lvs.spice
puts "IGDAR-OK extract"
quit -noprompt
