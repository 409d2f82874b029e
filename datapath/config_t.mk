# Igdar datapath, flavour T (tree-and-latch C4, stacked C2), placed and routed
# by the block flow (mk/block.mk BLOCK_DESIGN, called from mk/datapath.mk), in
# the shape of an ORFS design config.mk.
export DESIGN_NAME      := igdar_dp_t
export VERILOG_FILES    := $(IGDAR_ROOT)/datapath/igdar_dp.v
export SDC_FILE         := $(IGDAR_ROOT)/datapath/igdar_dp_t.sdc
export BLOCK_DIR        := $(IGDAR_ROOT)/build/datapath/pnr_t
# core utilisation in percent (35: the 15.4 um tree C4 must fit between the
# taps OpenROAD puts every 15 um in alternate rows; at 50 % it did not);
# the core margin (um) leaves room for the IO pins
export CORE_UTILIZATION := 35
export CORE_MARGIN      := 2
export PLACE_DENSITY    := 0.65
