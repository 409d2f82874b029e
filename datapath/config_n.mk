# Igdar datapath, flavour N (MOS-NDR C4/C2), placed and routed
# by the block flow (mk/block.mk BLOCK_DESIGN, called from mk/datapath.mk), in
# the shape of an ORFS design config.mk.
export DESIGN_NAME      := igdar_dp_n
export VERILOG_FILES    := $(IGDAR_ROOT)/datapath/igdar_dp.v
export SDC_FILE         := $(IGDAR_ROOT)/datapath/igdar_dp_n.sdc
export BLOCK_DIR        := $(IGDAR_ROOT)/build/datapath/pnr_n
# core utilisation in percent; the core margin (um) leaves room for the IO pins
export CORE_UTILIZATION := 50
export CORE_MARGIN      := 2
export PLACE_DENSITY    := 0.65
