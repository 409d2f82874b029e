# Test block (issue 7): Yosys + OpenROAD on the Igdar platform, the merged GDS
# checked by Magic drc(full), the KLayout deck and netgen LVS, OpenSTA timing.
# `make block` runs it; its result files join EXTRA_RESULTS, so `make test`
# and tests/run.tcl count them. Platform: flow/platform/config.mk (names) +
# flow/platform.tcl (numbers from tech/rules.tcl, into build/block/platform);
# design: tests/cases/block/config.mk. Needs: CELLS, B, LAYOUTS, TCLSH.
include flow/platform/config.mk
include tests/cases/block/config.mk
BLOCKTCL := $(TCLSH) flow/block.tcl
BR       := build/results
BLK_RES   = $(foreach s,$(1),$(BR)/block-$(s)-$(DESIGN_NAME).result)
BLK_PLAT := $(PLATFORM_BUILD)/.done
BLK_SRC  := flow/block.tcl scripts/lib.tcl

$(BLK_PLAT): flow/platform.tcl flow/registry.tcl tech/rules.tcl $(wildcard cells/*/cell.tcl) $(SC_LEF)
	@$(BLOCKTCL) platform && touch $@
$(call BLK_RES,synth): $(VERILOG_FILES) $(LIB_FILES) flow/synth.tcl $(BLK_SRC) $(wildcard cells/*/cell.tcl)
	@$(BLOCKTCL) synth
$(call BLK_RES,pnr): $(call BLK_RES,synth) $(BLK_PLAT) $(SDC_FILE) flow/pnr.tcl flow/platform/config.mk tests/cases/block/config.mk
	@$(BLOCKTCL) pnr
$(call BLK_RES,cover): $(call BLK_RES,synth) $(call BLK_RES,pnr) flow/registry.tcl $(wildcard cells/*/cell.tcl)
	@$(BLOCKTCL) cover
$(call BLK_RES,merge): $(call BLK_RES,pnr) $(LAYOUTS) flow/mag_merge.tcl
	@$(BLOCKTCL) merge
$(call BLK_RES,drc): $(call BLK_RES,merge) flow/mag_drc.tcl scripts/mag_drc_count.tcl
	@$(BLOCKTCL) drc
$(call BLK_RES,lvs): $(call BLK_RES,merge) $(CELLS:%=$(B)/%/schematic.result) flow/mag_ext.tcl flow/lvs.tcl
	@$(BLOCKTCL) lvs
$(call BLK_RES,sta): $(call BLK_RES,pnr) $(LIB_FILES) $(SLOW_LIB_FILES) $(FAST_LIB_FILES) flow/sta.tcl
	@$(BLOCKTCL) sta
$(call BLK_RES,damage): $(call BLK_RES,merge) $(CELLS:%=$(B)/%/schematic.result) flow/gds_damage.py \
        flow/mag_drc.tcl flow/mag_ext.tcl flow/mag_merge.tcl flow/lvs.tcl
	@$(BLOCKTCL) damage

BLOCK_RESULTS := $(call BLK_RES,synth pnr cover merge drc lvs sta damage)
reports/block.md: $(BLOCK_RESULTS)
	@$(BLOCKTCL) report
EXTRA_RESULTS += $(BLOCK_RESULTS)
block: $(BLOCK_RESULTS) reports/block.md
report: reports/block.md
.PHONY: block
