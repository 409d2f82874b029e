# Test block (the specification, section 9): Yosys + OpenROAD on the Igdar platform, the merged GDS
# checked by Magic drc(full), the KLayout deck and netgen LVS, OpenSTA timing.
# `make block` runs it; its result files join EXTRA_RESULTS, so `make test`
# and tests/run.tcl count them. Platform: flow/platform/config.mk (names) +
# flow/platform.tcl (numbers from tech/rules.tcl, into build/block/platform);
# design: tests/cases/block/config.mk. Other designs (mk/datapath.mk) call
# BLOCK_DESIGN with their own config.mk and steps. The synth cases of
# tests/cases/synth/ (synthcase-*.result, `make synthcases`) check that the
# synth step fails on what Igdar cannot map. Needs: CELLS, B, LAYOUTS, TCLSH.
include flow/platform/config.mk
BLOCKTCL := $(TCLSH) flow/block.tcl
BR       := build/results
BLK_PLAT := $(PLATFORM_BUILD)/.done
BLK_SRC  := flow/block.tcl scripts/lib.tcl
# the design variables a config.mk sets; each design's targets export its own
# values (target-specific), so several designs share these rules
BLK_VARS := DESIGN_NAME VERILOG_FILES SDC_FILE CORE_UTILIZATION CORE_MARGIN PLACE_DENSITY BLOCK_DIR

$(BLK_PLAT): flow/platform.tcl flow/registry.tcl tech/rules.tcl $(wildcard cells/*/cell.tcl) $(SC_LEF)
	@$(BLOCKTCL) platform && touch $@

# $(call BLOCK_DESIGN,CONFIG,STEPS): the flow's rules for the design of CONFIG
# (an ORFS-shaped config.mk), one result per step of STEPS; sets BLOCK_RESULTS
# to them. BLOCK_DIR (work folder) defaults to build/block.
# Each design's values are also kept as BLK_<design>_<VAR>, so any other
# target can be keyed to a design with BLOCK_KEYED (the report below): the
# global DESIGN_NAME etc. are those of the last config.mk included.
define BLOCK_DESIGN
$(eval BLOCK_DIR := $(IGDAR_ROOT)/build/block)
$(eval include $(1))
$(eval BLOCK_RESULTS := $(foreach s,$(2),$(BR)/block-$(s)-$(DESIGN_NAME).result))
$(eval EXTRA_RESULTS += $(BR)/bias-rows-$(DESIGN_NAME).result)
$(foreach v,$(BLK_VARS),$(eval BLK_$(DESIGN_NAME)_$(v) := $($(v))))
$(call BLOCK_KEYED,$(BLOCK_RESULTS),$(DESIGN_NAME))
$(eval $(call BLOCK_RULES,$(1)))
endef
# $(call BLOCK_KEYED,TARGETS,DESIGN): TARGETS' recipes run with DESIGN's
# config.mk variables (target-specific exports; DESIGN called BLOCK_DESIGN)
BLOCK_KEYED = $(if $(BLK_$(2)_DESIGN_NAME),,$(error BLOCK_KEYED: no design $(2) (call BLOCK_DESIGN first)))$(foreach v,$(BLK_VARS),$(eval $(1): export $(v) := $(BLK_$(2)_$(v))))
define BLOCK_RULES
$(BR)/block-synth-$(DESIGN_NAME).result: $(VERILOG_FILES) $(LIB_FILES) flow/synth.tcl $(BLK_SRC) $(wildcard cells/*/cell.tcl)
	@$(BLOCKTCL) synth
$(BR)/block-pnr-$(DESIGN_NAME).result: $(BR)/block-synth-$(DESIGN_NAME).result $(BLK_PLAT) $(SDC_FILE) flow/pnr.tcl flow/block.tcl flow/platform/config.mk $(1)
	@$(BLOCKTCL) pnr
$(BR)/block-cover-$(DESIGN_NAME).result: $(BR)/block-synth-$(DESIGN_NAME).result $(BR)/block-pnr-$(DESIGN_NAME).result flow/registry.tcl flow/block.tcl $(wildcard cells/*/cell.tcl)
	@$(BLOCKTCL) cover
$(BR)/block-merge-$(DESIGN_NAME).result: $(BR)/block-pnr-$(DESIGN_NAME).result $(LAYOUTS) flow/mag_merge.tcl flow/block.tcl
	@$(BLOCKTCL) merge
$(BR)/block-drc-$(DESIGN_NAME).result: $(BR)/block-merge-$(DESIGN_NAME).result flow/mag_drc.tcl scripts/mag_drc_count.tcl
	@$(BLOCKTCL) drc
$(BR)/block-lvs-$(DESIGN_NAME).result: $(BR)/block-merge-$(DESIGN_NAME).result $(CELLS:%=$(B)/%/schematic.result) flow/mag_ext.tcl flow/lvs.tcl
	@$(BLOCKTCL) lvs
$(BR)/block-sta-$(DESIGN_NAME).result: $(BR)/block-pnr-$(DESIGN_NAME).result $(LIB_FILES) $(SLOW_LIB_FILES) $(FAST_LIB_FILES) flow/sta.tcl flow/block.tcl $(SDC_FILE)
	@$(BLOCKTCL) sta
$(BR)/bias-rows-$(DESIGN_NAME).result: $(BR)/block-pnr-$(DESIGN_NAME).result flow/bias_rows.tcl $(wildcard cells/*/cell.tcl)
	@$(TCLSH) flow/bias_rows.tcl def $(DESIGN_NAME) $(BLOCK_DIR)/6_final.def
$(BR)/block-damage-$(DESIGN_NAME).result: $(BR)/block-merge-$(DESIGN_NAME).result $(CELLS:%=$(B)/%/schematic.result) flow/gds_damage.py \
        flow/mag_drc.tcl flow/mag_ext.tcl flow/mag_merge.tcl flow/lvs.tcl
	@$(BLOCKTCL) damage
endef

$(call BLOCK_DESIGN,tests/cases/block/config.mk,synth pnr cover merge drc lvs sta damage)
# the report describes the test block: its recipe gets igdar_block's variables
# (not those of the last config.mk included, mk/datapath.mk's)
$(call BLOCK_KEYED,reports/block.md,igdar_block)
reports/block.md: $(BLOCK_RESULTS) $(BR)/bias-rows-igdar_block.result
	@$(BLOCKTCL) report
EXTRA_RESULTS += $(BLOCK_RESULTS)
block: $(BLOCK_RESULTS) $(BR)/bias-rows-igdar_block.result reports/block.md
report: reports/block.md
.PHONY: block

# One bias cell per row (flow/bias_rows.tcl) on every placed block (BLOCK_DESIGN
# adds bias-rows-<design>) and on the datapath's full-custom columns (mk/datapath.mk
# draws them): rows from the drawn .mag, nets from the column's LVS extraction
define BIAS_COL
$(BR)/bias-rows-col_$(1).result: $(BR)/datapath-column-col_$(1).result flow/bias_rows.tcl $(wildcard cells/*/cell.tcl)
	@$(TCLSH) flow/bias_rows.tcl column col_$(1) build/datapath/col_$(1)/igdar_col_$(1).mag build/datapath/col_$(1)/igdar_col_$(1)_lvs.spice
EXTRA_RESULTS += $(BR)/bias-rows-col_$(1).result
endef
$(foreach f,n t,$(eval $(call BIAS_COL,$(f))))

# Synth check cases (tests/cases/synth/NAME.v, module NAME): state Igdar cannot
# map (a counter's flip-flops, an always @* latch). The real synth step runs
# on each, with its own DESIGN_NAME, VERILOG_FILES and BLOCK_DIR (the other
# design variables empty); build/results/synthcase-NAME.result PASSes only when
# that step FAILed naming the unmapped cells (flow/block.tcl synthcase).
SYNTHCASES := $(basename $(notdir $(wildcard tests/cases/synth/*.v)))
define SYNTHCASE
$(foreach v,$(BLK_VARS),$(eval $(BR)/synthcase-$(1).result: export $(v) :=))
$(BR)/synthcase-$(1).result: export DESIGN_NAME := $(1)
$(BR)/synthcase-$(1).result: export VERILOG_FILES := $(IGDAR_ROOT)/tests/cases/synth/$(1).v
$(BR)/synthcase-$(1).result: export BLOCK_DIR := $(IGDAR_ROOT)/build/synthcase/$(1)
$(BR)/synthcase-$(1).result: tests/cases/synth/$(1).v $(LIB_FILES) flow/synth.tcl $(BLK_SRC) $(wildcard cells/*/cell.tcl)
	@$(BLOCKTCL) synthcase
endef
$(foreach c,$(SYNTHCASES),$(eval $(call SYNTHCASE,$(c))))
SYNTHCASE_RESULTS := $(SYNTHCASES:%=$(BR)/synthcase-%.result)
EXTRA_RESULTS += $(SYNTHCASE_RESULTS)
synthcases: $(SYNTHCASE_RESULTS)
.PHONY: synthcases

# The flows against the spec (flow/spec_compare.tcl, gate spec_compare): every
# SDC, derate, limit, block design and corner pair, read where it is set
SPEC_CMP_IN := tech/spec.tcl flow/spec_compare.tcl flow/mkvars.tcl flow/platform/config.mk flow/sta.tcl \
    flow/pnr.tcl scripts/sta_check.tcl $(wildcard lib/*.lib mk/*.mk */*.sdc */*/*.sdc */*/*/*.sdc) \
    tests/cases/block/config.mk $(wildcard datapath/config_*.mk) $(BLK_PLAT)
$(BR)/spec-compare-flows.result: $(filter-out build/%,$(SPEC_CMP_IN)) $(BLK_PLAT)
	@$(TCLSH) flow/spec_compare.tcl
EXTRA_RESULTS += $(BR)/spec-compare-flows.result
