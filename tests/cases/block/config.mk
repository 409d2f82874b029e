# The Igdar test block (the specification, section 9), in the shape of an ORFS design config.mk.
# Included by mk/block.mk after flow/platform/config.mk.
export DESIGN_NAME      := igdar_block
export VERILOG_FILES    := $(IGDAR_ROOT)/tests/cases/block/igdar_block.v
export SDC_FILE         := $(IGDAR_ROOT)/tests/cases/block/igdar_block.sdc
# core utilisation in percent; the core margin (um) leaves room for the IO pins
export CORE_UTILIZATION := 40
export CORE_MARGIN      := 2
export PLACE_DENSITY    := 0.60
