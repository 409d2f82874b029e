# Monte Carlo of the MOS-NDR C-elements (the specification, section 6; char/mc.tcl): the kit's
# process + mismatch (`mc` section with MC_MM_SWITCH=1) at each supply's low,
# nominal and high VDD (tech/spec.tcl mc_vdd: 2.97/3.30/3.63 V, 4.50/5.00/5.50 V) and
# mismatch only (ss/ff/sf/fs_mm) at its low and high VDD, on the extracted cells.
# Cells: every registry cell with -seq ndr; conditions each claims: its
# cell.tcl -claim list (none given: every condition).  One deck per cell and
# model section, so make runs them in parallel.
#   make test  -> build/results/mc-<cell>.result: MC_CI_N samples per claimed
#                 condition, PASS only when every sample switches and holds
#   make mc    -> reports/mc.md: MC_N (MC_N_<cell>) samples per cell and every condition, the
#                 first chunk of each deck sweeping all 2^N input patterns
# Needs: Makefile variables B, TCLSH, srcdir.
MC      := $(TCLSH) char/mc.tcl
MC_CI_N ?= $(SPEC_MC_CI_N)
MC_N    ?= $(SPEC_MC_FULL_N)
# C6 costs ~1.7x C4 per sample and fails several conditions outright: 500 suffice
MC_N_igdar__ndrc6_1 ?= 500
MCSRC   := char/mc.tcl char/ndr.tcl scripts/lib.tcl tech/rules.tcl tech/spec.tcl
ifeq ($(filter help clean,$(MAKECMDGOALS)),)
MC_CELLS := $(shell $(MC) list)
endif
MC_DEP   = $(B)/$(1)/layout.result $(B)/$(1)/schematic.result $(B)/igdar__inv_1/layout.result $(BIASLAY) $(MCSRC)
mc_sec   = $(word 1,$(subst :, ,$(1)))
mc_cnd   = $(word 2,$(subst :, ,$(1)))

# 1 cell, 2 run (ci|full), 3 SECTION:COND,COND, 4 samples, 5 flags, 6 more deps
# (a crashed deck leaves no .sum: the check then FAILs naming it "not run")
define MC_DECK
build/mc/$(2)/$(1)/$(call mc_sec,$(3)).done: $(call MC_DEP,$(1)) $(6)
	@mkdir -p $$(@D)
	@$(MC) run $(1) $(call mc_cnd,$(3)) $(4) build/mc/$(2) $(5) && touch $$@
endef
define MC_CELL
MC_CI_$(1)   := $(shell $(MC) groups $(1) claimed)
MC_FULL_$(1) := $(shell $(MC) groups $(1) all)
MC_N_$(1)    ?= $(MC_N)
$$(foreach g,$$(MC_CI_$(1)),$$(eval $$(call MC_DECK,$(1),ci,$$(g),$(MC_CI_N),,$(call srcdir,$(1))cell.tcl)))
$$(foreach g,$$(MC_FULL_$(1)),$$(eval $$(call MC_DECK,$(1),full,$$(g),$$(MC_N_$(1)),-full)))
# (its UNMET rows quote the committed full run, reports/mc.md; not a prerequisite:
# make would then run the full Monte Carlo to bring the report up to date)
build/results/mc-$(1).result: $$(foreach g,$$(MC_CI_$(1)),build/mc/ci/$(1)/$$(call mc_sec,$$(g)).done)
	@$(MC) check build/mc/ci $(1)
endef
$(foreach c,$(MC_CELLS),$(eval $(call MC_CELL,$(c))))

MC_RESULTS := $(MC_CELLS:%=build/results/mc-%.result)
EXTRA_RESULTS += $(MC_RESULTS)
MC_FULL := $(foreach c,$(MC_CELLS),$(foreach g,$(MC_FULL_$(c)),build/mc/full/$(c)/$(call mc_sec,$(g)).done))
build/mc/full/devices.sum: char/mc.tcl
	@$(MC) devices build/mc/full 200
reports/mc.md: $(MC_FULL) build/mc/full/devices.sum char/mc_report.tcl
	@$(MC) report build/mc/full -jobs "$(patsubst -j%,%,$(filter -j%,$(MAKEFLAGS)))"
mc: reports/mc.md
mc-ci: $(MC_RESULTS)
.PHONY: mc mc-ci
