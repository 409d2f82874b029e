# Yosys (yosys -c flow/synth.tcl, run in build/block): the test block against
# our Liberty only. Hand-instantiated Igdar cells (the C-elements have a
# statetable, which Yosys does not infer) stay as they are; the rest maps to
# Igdar cells by ABC; constants become tie cells. Writes synth.v, synth.stat.
# env: LIB_FILES, VERILOG_FILES, DESIGN_NAME, TIEHI_CELL_AND_PORT, TIELO_CELL_AND_PORT
yosys -import
set lib [lindex $::env(LIB_FILES) 0]
read_liberty -lib $lib
foreach f $::env(VERILOG_FILES) { read_verilog -defer $f }
hierarchy -check -top $::env(DESIGN_NAME)
synth -top $::env(DESIGN_NAME) -flatten
lassign $::env(TIEHI_CELL_AND_PORT) hic hip
lassign $::env(TIELO_CELL_AND_PORT) loc lop
hilomap -singleton -hicell $hic $hip -locell $loc $lop
abc -liberty $lib
opt_clean -purge
tee -o synth.stat stat -liberty $lib
check -assert
write_verilog -noattr -noexpr -nohex -nodec synth.v
