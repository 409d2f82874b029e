# Datapath (the specification, section 4; datapath/): the 8-bit dual-rail register with completion
# detection, built two ways in two flavours (N: MOS-NDR C4/C2, T: tree C4 +
# stacked C2):
#   pnr_n, pnr_t  Yosys + OpenROAD on our rows through the block flow
#                 (mk/block.mk BLOCK_DESIGN with datapath/config_<f>.mk)
#   col_n, col_t  the full-custom column (datapath/column.tcl + route.tcl)
# then, for all four, Magic C extraction of the GDS and ngspice at tt/ss/ff
# over the handshake stimulus (tests/cases/datapath/handshakes.txt).
# Every step writes one build/results/*.result; all join EXTRA_RESULTS.
#   make datapath     everything here, reports/datapath.md
#   make datapath-mc  the full Monte Carlo (benchmark, not in make test)
# Needs: Makefile variables B, LAYOUTS, CELLS, TCLSH (and mk/block.mk first).
DP      := $(TCLSH) datapath/dp.tcl
DPSRC   := datapath/dp.tcl scripts/lib.tcl tech/rules.tcl tech/spec.tcl
DPR     := build/results
DP_FL   := n t
DP_BUILDS := col_n col_t pnr_n pnr_t
DP_CORNERS := $(LIBCORNERS_3v3)
DP_PNR  :=
$(call BLOCK_DESIGN,datapath/config_n.mk,synth pnr merge drc lvs sta)
DP_PNR  += $(BLOCK_RESULTS)
$(call BLOCK_DESIGN,datapath/config_t.mk,synth pnr merge drc lvs sta)
DP_PNR  += $(BLOCK_RESULTS)

$(DPR)/datapath-stim-handshakes.result: tests/cases/datapath/handshakes.txt datapath/igdar_dp.v $(DPSRC) \
        $(DPR)/block-synth-igdar_dp_n.result $(DPR)/block-synth-igdar_dp_t.result $(wildcard cells/*/*.v)
	@$(DP) stim
define DP_COL
$(DPR)/datapath-column-col_$(1).result: $(LAYOUTS) datapath/column.tcl datapath/route.tcl $(DPSRC)
	@$(DP) column $(1)
$(DPR)/datapath-drc-col_$(1).result: $(DPR)/datapath-column-col_$(1).result flow/mag_drc.tcl scripts/mag_drc_count.tcl
	@$(DP) drc $(1)
$(DPR)/datapath-lvs-col_$(1).result: $(DPR)/datapath-column-col_$(1).result $(DPR)/block-synth-igdar_dp_$(1).result \
        $(CELLS:%=$(B)/%/schematic.result) flow/mag_ext.tcl
	@$(DP) lvs $(1)
$(DPR)/datapath-damage-col_$(1).result: $(DPR)/datapath-lvs-col_$(1).result flow/gds_damage.py
	@$(DP) damage $(1)
$(DPR)/datapath-pex-col_$(1).result: $(DPR)/datapath-column-col_$(1).result datapath/mag_pex.tcl
	@$(DP) pex col_$(1)
$(DPR)/datapath-pex-pnr_$(1).result: $(DPR)/block-merge-igdar_dp_$(1).result datapath/mag_pex.tcl
	@$(DP) pex pnr_$(1)
endef
$(foreach f,$(DP_FL),$(eval $(call DP_COL,$(f))))
define DP_SIM
$(DPR)/datapath-sim-$(2)-$(1).result: $(DPR)/datapath-pex-$(1).result tests/cases/datapath/handshakes.txt
	@$(DP) sim $(1) $(2)
endef
$(foreach b,$(DP_BUILDS),$(foreach k,$(DP_CORNERS),$(eval $(call DP_SIM,$(b),$(k)))))

# Monte Carlo of the extracted MOS-NDR column (process + mismatch, at the spec's
# 3.3 V supplies, tech/spec.tcl mc_vdd: 2.97/3.30/3.63 V):
# make test runs the first DP_MC_CI_N samples at the claimed supplies (those at
# which every MOS-NDR cell it uses claims its own condition: dp.tcl claims);
# make datapath-mc the first DP_MC_N at every supply,
# DP_MC_CHUNK per deck (a benchmark: its verdict goes to build/datapath/mc/full,
# not to build/results, and reports/datapath.md reports it)
DP_MC_CI_N  ?= $(SPEC_DP_MC_CI_N)
DP_MC_N     ?= $(SPEC_DP_MC_N)
DP_MC_CHUNK ?= 10
# (tech/spec.tcl: the supplies every sample runs at)
DP_MC_DEP   := $(DPR)/datapath-pex-col_n.result tests/cases/datapath/handshakes.txt tech/spec.tcl
ifeq ($(filter help clean,$(MAKECMDGOALS)),)
DP_MC_CLAIMS := $(shell $(DP) claims)
endif
build/datapath/mc/ci/col_n/chunk0.rows: $(DP_MC_DEP) cells/ndrc/cell.tcl
	@mkdir -p $(@D)
	@$(DP) mc col_n 0 $(DP_MC_CI_N) build/datapath/mc/ci "$(DP_MC_CLAIMS)"
$(DPR)/datapath-mc-col_n.result: build/datapath/mc/ci/col_n/chunk0.rows
	@$(DP) mccheck build/datapath/mc/ci col_n $(DP_MC_CI_N)
DP_MC_CHUNKS := $(shell seq 0 $(DP_MC_CHUNK) $$(( $(DP_MC_N) - 1 )))
$(foreach k,$(DP_MC_CHUNKS),build/datapath/mc/full/col_n/chunk$(k).rows): build/datapath/mc/full/col_n/chunk%.rows: $(DP_MC_DEP)
	@mkdir -p $(@D)
	@$(DP) mc col_n $* $(DP_MC_CHUNK) build/datapath/mc/full
build/datapath/mc/full/verdict.txt: $(foreach k,$(DP_MC_CHUNKS),build/datapath/mc/full/col_n/chunk$(k).rows)
	@$(DP) mcfull build/datapath/mc/full col_n $(DP_MC_N)
# the low-supply screen (the spec's low VDD, 2.97 V): DP_MC_SCREEN_N samples (the same seeds), the first handshake
# only, DP_MC_SCREEN_CHUNK per deck: enough samples to see a C4 failure to set at
# the low VDD of ~0.1 % (the old MNDR L 1.1 failed 0.2 % at 3.0 V; reports/mc.md). ngspice grows by ~75 MB a sample (mc_source re-reads the circuit; `destroy
# all` does not return it): 100 a deck reached 5 GB and the OOM killer took decks at -j6
DP_MC_SCREEN_N ?= 1000
DP_MC_SCREEN_CHUNK ?= 20
DP_MC_SCREEN := $(foreach k,$(shell seq 0 $(DP_MC_SCREEN_CHUNK) $$(( $(DP_MC_SCREEN_N) - 1 ))),build/datapath/mc/screen_low/col_n/chunk$(k).rows)
$(DP_MC_SCREEN): build/datapath/mc/screen_low/col_n/chunk%.rows: $(DP_MC_DEP)
	@mkdir -p $(@D)
	@$(DP) mc col_n $* $(DP_MC_SCREEN_CHUNK) build/datapath/mc/screen_low low 1

# make test (CI budget: a few CPU-minutes): every structural check of all four
# builds, the extractions, the tt runs of all four (each ~1 min: the specification's (section 4)
# figures, delay and energy, measured in every run), the CI Monte Carlo.
# make datapath adds ss and ff for all, and the report
DP_CI := $(DP_PNR) $(DPR)/datapath-stim-handshakes.result \
    $(foreach f,$(DP_FL),$(foreach s,column drc lvs damage,$(DPR)/datapath-$(s)-col_$(f).result)) \
    $(foreach b,$(DP_BUILDS),$(DPR)/datapath-pex-$(b).result) \
    $(foreach b,$(DP_BUILDS),$(DPR)/datapath-sim-$(firstword $(DP_CORNERS))-$(b).result) \
    $(DPR)/datapath-mc-col_n.result
DP_FULL := $(DP_CI) $(foreach b,$(DP_BUILDS),$(foreach k,$(DP_CORNERS),$(DPR)/datapath-sim-$(k)-$(b).result))
EXTRA_RESULTS += $(DP_CI)
reports/datapath.md: $(DP_FULL) $(wildcard build/datapath/mc/full/verdict.txt)
	@$(DP) report
datapath: reports/datapath.md
datapath-mc: build/datapath/mc/full/verdict.txt $(DP_MC_SCREEN)
	@$(DP) report
.PHONY: datapath datapath-mc
