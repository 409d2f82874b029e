# Igdar: SKY130 g5v0d10v5 standard cells for 3.3 V asynchronous control.
# `make` builds every cell and its checks; `make test` also tallies them.
# One check on one cell: make drc-igdar__inv_1 (or layout-, lvs-, sch-, sim-).
# every recipe line runs through tools/stepshell, which logs its wall and CPU
# time to build/profile.txt (tools/ci_time.tcl turns that into reports/ci_time.md)
SHELL   := $(CURDIR)/tools/stepshell
export IGDAR_PROFILE ?= $(CURDIR)/build/profile.txt
TCLSH   ?= tclsh
# KLayout-PEX, the second extractor of the kpex step: a Python >= 3.12 virtual
# environment with scripts/kpex-requirements.txt (.ci/run makes it); check-env
# stops when it is missing or not the pinned version
export KPEX_VENV ?= build/kpex-venv
# its LVS of every cell in one KLayout process (scripts/kpex.tcl step_kpex_lvs)
KPEX_LVS := build/kpex/lvs.done
IGDAR   := $(TCLSH) scripts/igdar.tcl
B       := build/cells
# The spec (tech/spec.tcl) gives the corners per supply (named as the kit names
# its own), the sample counts and every other number of the specification, once:
# build/spec.mk is written from it. Function sims at the typical and slow corner
# of each supply, Liberty at all three; a cell is built and checked at the
# supplies its cell.tcl -supply names (default both).
SPEC_MK := build/spec.mk
$(SPEC_MK): tech/spec.tcl scripts/lib.tcl
	@mkdir -p $(@D)
	@$(IGDAR) spec-mk > $@.tmp && mv $@.tmp $@
ifeq ($(filter clean,$(MAKECMDGOALS)),)
include $(SPEC_MK)
endif
SIMCORNERS_3v3 := $(SPEC_SIMCORNERS_3v3)
SIMCORNERS_5v0 := $(SPEC_SIMCORNERS_5v0)
LIBCORNERS_3v3 := $(SPEC_LIBCORNERS_3v3)
LIBCORNERS_5v0 := $(SPEC_LIBCORNERS_5v0)
CORNERS := $(SIMCORNERS_3v3) $(SIMCORNERS_5v0)
LIBCORNERS := $(LIBCORNERS_3v3) $(LIBCORNERS_5v0)
TECH    := tech/rules.tcl tech/layout.tcl
SPEC    := tech/spec.tcl
ifeq ($(filter help clean,$(MAKECMDGOALS)),)
ENVCHECK := $(shell $(IGDAR) check-env 2>&1)
ifeq ($(findstring PASS,$(ENVCHECK)),)
$(error $(ENVCHECK))
endif
endif
CELLS   := $(shell $(IGDAR) list)
CELLS_3v3 := $(shell $(IGDAR) list-at tt_025C_3v30)
CELLS_5v0 := $(shell $(IGDAR) list-at tt_025C_5v00)
# the Liberty corners of cell $(1)
libcorners = $(if $(filter $(1),$(CELLS_3v3)),$(LIBCORNERS_3v3)) $(if $(filter $(1),$(CELLS_5v0)),$(LIBCORNERS_5v0))
TAP     := $(filter igdar__tap_%,$(CELLS))
# bias cells (kind bias) are instantiated in the benches of the cells they feed
BIAS    := $(shell $(IGDAR) list-bias)
BIASLAY := $(BIAS:%=$(B)/%/layout.result)
# cells with a simulated check (logic, tie, decap); tap and fill have other tests
SIMCELLS := $(shell $(IGDAR) list-sim)
srcdir   = $(dir $(wildcard cells/*/$(1).tcl))

.PHONY: all test release help clean report abut tapnet sim views views-update $(addprefix layout-,$(CELLS)) \
        $(addprefix drc-,$(CELLS)) $(addprefix lvs-,$(CELLS)) $(addprefix sch-,$(CELLS)) $(addprefix pexcheck-,$(CELLS)) $(addprefix kpex-,$(CELLS))
.DELETE_ON_ERROR:

all: report

help:
	@echo "make            build every cell: schematic netlist, layout, DRC, LVS, sims, report"
	@echo "make test       the same, then tally every check (N passed, M failed)"
	@echo "make layout-C   draw cell C (GDS, LVS, C-only and R+C netlists in $(B)/C)"
	@echo "make sch-C | drc-C | lvs-C | pexcheck-C | kpex-C    one check on one cell"
	@echo "make sim-C      the extracted-netlist sims of cell C at $(CORNERS)"
	@echo "make sim        extracted-netlist sims of every cell at $(CORNERS)"
	@echo "make abut       abutment array DRC;  make tapnet  tap well connection"
	@echo "make block      test block: Yosys, OpenROAD on our rows, merged-GDS DRC/LVS, STA (reports/block.md)"
	@echo "make datapath   8-bit dual-rail register: custom column + P&R, N and T flavours, tt/ss/ff sims (reports/datapath.md)"
	@echo "make datapath-mc  Monte Carlo of the extracted MOS-NDR column (DP_MC_N samples, a benchmark, hours)"
	@echo "make mc         Monte Carlo full run of the MOS-NDR cells (reports/mc.md; ~380 deck-minutes, hours: see README)"
	@echo "make faults     the planted faults only;  make mc-ci  the Monte Carlo checks of make test"
	@echo "make gatecases  the planted -run cases of the gate table (tests/gates.tcl), one result each"
	@echo "make views      LEF and Liberty ($(LIBCORNERS)) into build/views"
	@echo "make views-update  copy build/views into the committed lef/ and lib/"
	@echo "make release    refuses while a check fails or the UNMET list (tests/unmet.tcl) holds a row"
	@echo "make clean      remove build/"
	@echo "cells: $(CELLS)"

# ---- per cell ----------------------------------------------------------
define CELL_RULES
$(B)/$(1)/schematic.result: $(call srcdir,$(1))$(1).sch
	@$(IGDAR) schematic $(1)
# (scripts/lib.tcl: the layout step rebuilds the R+C netlist's capacitors from the
# C-only one and canonicalises both, pex_views; pexcheck compares the two net by net)
$(B)/$(1)/layout.result: $(wildcard $(call srcdir,$(1))*.tcl) $(TECH) scripts/mag_cell.tcl scripts/lib.tcl
	@$(IGDAR) layout $(1)
$(B)/$(1)/drc.result: $(B)/$(1)/layout.result $(B)/$(TAP)/layout.result scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl
	@$(IGDAR) drc $(1)
$(B)/$(1)/lvs.result: $(B)/$(1)/layout.result $(B)/$(1)/schematic.result
	@$(IGDAR) lvs $(1)
$(B)/$(1)/lefcheck.result: $(B)/$(1)/layout.result scripts/lefcheck.py
	@$(IGDAR) lefcheck $(1)
$(B)/$(1)/pexcheck.result: $(B)/$(1)/layout.result scripts/lib.tcl tests/cases/pexcheck/known.txt
	@$(IGDAR) pexcheck $(1)
# KLayout-PEX's 2.5D extraction of the GDS against Magic's C-only netlist, net by net
$(B)/$(1)/kpex.result: $(B)/$(1)/layout.result $(KPEX_LVS) scripts/kpex.tcl scripts/kpex_caps.py scripts/kpex-requirements.txt $(wildcard tests/cases/kpex/listed.txt)
	@$(IGDAR) kpex $(1)
$(foreach k,$(call libcorners,$(1)),build/char/$(k)/$(1).dat): build/char/%/$(1).dat: $(B)/$(1)/layout.result $(B)/$(1)/schematic.result $(BIASLAY) char/liberty.tcl $(call srcdir,$(1))cell.tcl $(SPEC)
	@$(IGDAR) char $$* $(1)
sch-$(1): $(B)/$(1)/schematic.result
layout-$(1): $(B)/$(1)/layout.result
drc-$(1): $(B)/$(1)/drc.result
lvs-$(1): $(B)/$(1)/lvs.result
pexcheck-$(1): $(B)/$(1)/pexcheck.result
kpex-$(1): $(B)/$(1)/kpex.result
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

LAYOUTS := $(CELLS:%=$(B)/%/layout.result)
$(KPEX_LVS): $(LAYOUTS) scripts/kpex.tcl scripts/kpex_caps.py scripts/kpex_lvs.rb scripts/kpex-requirements.txt
	@$(IGDAR) kpex-lvs && mkdir -p $(@D) && touch $@
CHECKS  := $(foreach c,$(CELLS),$(B)/$(c)/drc.result $(B)/$(c)/lvs.result $(B)/$(c)/lefcheck.result $(B)/$(c)/pexcheck.result $(B)/$(c)/kpex.result)

# ---- views: LEF and Liberty regenerated in build/views, compared with lef/ lib/
LIBS    := $(LIBCORNERS:%=build/views/lib/igdar__%.lib)
$(foreach k,$(LIBCORNERS_3v3),$(eval build/views/lib/igdar__$(k).lib: $(foreach c,$(CELLS_3v3),build/char/$(k)/$(c).dat)))
$(foreach k,$(LIBCORNERS_5v0),$(eval build/views/lib/igdar__$(k).lib: $(foreach c,$(CELLS_5v0),build/char/$(k)/$(c).dat)))
build/views/lib/igdar__%.lib:
	@$(IGDAR) lib $*
build/views/lef/.done: $(LAYOUTS)
	@$(IGDAR) lefviews && touch $@
build/results/views-committed.result: $(LIBS) build/views/lef/.done $(wildcard lef/* lib/*)
	@$(IGDAR) views-check
views: $(LIBS) build/views/lef/.done
views-update: views
	mkdir -p lef lib
	rm -f lef/*.lef lib/*.lib
	cp build/views/lef/*.lef lef/
	cp build/views/lib/*.lib lib/
build/results/sta-igdar__%.result: build/views/lib/igdar__%.lib tests/cases/sta_chain.v tests/cases/sta_chain_5v0.v scripts/sta_check.tcl
	@$(IGDAR) sta $<
build/results/sta_latch-igdar__%.result: build/views/lib/igdar__%.lib tests/cases/sta_latch.v tests/cases/sta_latch.sdc scripts/sta_check.tcl
	@$(IGDAR) sta $< latch
build/results/resim-tt_025C_3v30-igdar__tt_025C_3v30.lib.result: lib/igdar__tt_025C_3v30.lib $(LAYOUTS) char/libcheck.tcl char/liberty.tcl $(SPEC)
	@$(IGDAR) resim tt_025C_3v30 $<
# (a report of the characterisation's cost, written with the views)
build/reports/char_benchmark.md: $(LIBS)
	@$(IGDAR) bench $(LIBCORNERS)
views: build/reports/char_benchmark.md
VIEWCHECKS := build/results/views-committed.result $(LIBCORNERS:%=build/results/sta-igdar__%.result) \
              $(LIBCORNERS:%=build/results/sta_latch-igdar__%.result) \
              build/results/resim-tt_025C_3v30-igdar__tt_025C_3v30.lib.result

# ---- simulation: one deck per corner holds every cell (models load once) --
# the quick logic cells share one deck per corner; each state-holding cell (long
# benches) gets its own, so make runs them in parallel
SIMFAST_3v3 := $(shell $(IGDAR) list-sim-fast 3v3)
SIMSLOW_3v3 := $(shell $(IGDAR) list-sim-slow 3v3)
SIMFAST_5v0 := $(shell $(IGDAR) list-sim-fast 5v0)
SIMSLOW_5v0 := $(shell $(IGDAR) list-sim-slow 5v0)
SIMDONE :=
# 1 corner, 2 its supply
define SIMCORNER
build/sim/$(1)/group.done: $(LAYOUTS) $(SPEC) $(wildcard cells/*/*.v tests/cases/vectors/*.vec) $(CELLS:%=$(B)/%/schematic.result)
	@mkdir -p $$(@D)
	@$(IGDAR) sim $(1) $(SIMFAST_$(2)) && touch $$@ || touch $$@
SIMDONE += build/sim/$(1)/group.done $(SIMSLOW_$(2):%=build/sim/$(1)/%.done)
endef
define SLOWSIM
build/sim/$(1)/$(2).done: $(B)/$(2)/layout.result $(B)/$(2)/schematic.result $(B)/igdar__inv_1/layout.result $(BIASLAY) $(SPEC) $(wildcard cells/*/*.v tests/cases/vectors/*.vec)
	@mkdir -p $$(@D)
	@$(IGDAR) sim $(1) $(2) && touch $$@ || touch $$@
endef
$(foreach v,3v3 5v0,$(foreach k,$(SIMCORNERS_$(v)),$(eval $(call SIMCORNER,$(k),$(v))) \
    $(foreach c,$(SIMSLOW_$(v)),$(eval $(call SLOWSIM,$(k),$(c))))))
sim: $(SIMDONE)
$(foreach c,$(SIMCELLS),$(eval sim-$(c): $(B)/$(c)/layout.result $(B)/$(c)/schematic.result ; @for k in $(CORNERS); do $(IGDAR) sim $$$$k $(c); done))

# ---- whole-library checks ----------------------------------------------
build/results/abut-array.result: $(LAYOUTS) scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl
	@$(IGDAR) abut
build/results/tapnet-$(TAP).result: $(B)/igdar__inv_1/layout.result $(B)/$(TAP)/layout.result scripts/mag_place_drc.tcl scripts/mag_flat_ext.tcl
	@$(IGDAR) tapnet
abut: build/results/abut-array.result
tapnet: build/results/tapnet-$(TAP).result
# the decks load the kit's sections with their FET file cut (igdar::models): one
# deck run both ways at every process corner must give the same waveforms
build/results/models-check-kit.result: $(B)/igdar__nand2_1/layout.result $(SPEC)
	@$(IGDAR) models-check

RESULTS := $(CHECKS) $(SIMDONE) build/results/abut-array.result build/results/tapnet-$(TAP).result $(VIEWCHECKS) \
           build/results/models-check-kit.result

# further check groups live in mk/*.mk; each adds its result files to EXTRA_RESULTS
EXTRA_RESULTS :=
-include $(sort $(wildcard mk/*.mk))
# the independent Liberty check, `make libverify` (not yet in make test)
include tests/libverify.mk
RESULTS += $(EXTRA_RESULTS)

reports/cells.md: $(RESULTS)
	@$(IGDAR) report
reports/compare_hvl.md: $(wildcard lib/*.lib) $(LAYOUTS) char/libcheck.tcl
	@$(IGDAR) compare
report: reports/cells.md reports/compare_hvl.md

test: $(RESULTS)
	@$(MAKE) --no-print-directory report
	@$(TCLSH) tests/run.tcl

# No release while a check fails or the UNMET list holds a row; what a release
# packages comes later, here the target only judges
release: $(RESULTS)
	@$(MAKE) --no-print-directory report
	@$(TCLSH) tests/run.tcl -release

clean:
	rm -rf build
