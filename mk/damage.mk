# Damage tests (tests/damage/, faults described in tests/cases/damage/): damaged
# copies of the built cells, under build/damage/, must be caught by the checks.
# Each result PASSes only when every damaged copy of that cell was caught and
# its undamaged control copy was not; inside-KIND-CELL results PASS when the
# just-inside twins of a damage (spacing exactly at the rule, a LEF pin moved
# by 0 nm) passed the same check.  Needs: Makefile variables CELLS, B, TAP,
# LAYOUTS, TECH, TCLSH, SIMCELLS.
DMG     := $(TCLSH) tests/damage/damage.tcl
DMGSRC  := tests/damage/damage.tcl tests/damage/plan.py scripts/lib.tcl scripts/mag_cell.tcl $(TECH)
ifeq ($(filter help clean,$(MAKECMDGOALS)),)
DMG_LOGIC := $(shell $(DMG) list logic)
DMG_LIB   := $(shell $(DMG) list lib)
DMG_TWIN  := $(shell $(DMG) list twin)
endif
DMG_DEV := $(SIMCELLS)

# 1: a spacing cut one grid step below its rule -> Magic drc(full) and the KLayout
#    deck (cell between taps) must name the rule; its twin exactly at the rule passes
#    (the twin cells, DMG_TWIN, only: see tests/damage/damage.tcl)
build/results/damage-spacing-%.result build/results/inside-spacing-%.result: $(B)/%/layout.result \
        $(B)/%/drc.result $(B)/$(TAP)/layout.result scripts/mag_place_drc.tcl tests/damage/gdsdiff.py $(DMGSRC)
	@$(DMG) spacing $*
# 2: the only contact of a node erased -> LVS
build/results/damage-contact-%.result: $(B)/%/layout.result $(B)/%/schematic.result $(DMGSRC)
	@$(DMG) contact $*
# 3: labels swapped / an inner node cut -> LVS (per cell) or the function check (one deck)
build/damage/swap/%.prep: $(B)/%/layout.result $(B)/%/schematic.result $(DMGSRC)
	@$(DMG) swap $*
build/damage/cut/%.prep: $(B)/%/layout.result $(B)/%/schematic.result $(DMGSRC)
	@$(DMG) cut $*
DMG_FUNC := $(DMG_LOGIC:%=build/results/damage-swap-%.result) $(DMG_LOGIC:%=build/results/damage-cut-%.result)
$(DMG_FUNC) &: $(DMG_LOGIC:%=build/damage/swap/%.prep) $(DMG_LOGIC:%=build/damage/cut/%.prep) \
        $(wildcard cells/*/*.v) $(B)/igdar__inv_1/layout.result $(BIASLAY)
	@$(DMG) funcsim tt_025C_3v30
# 4: a LEF pin moved off its shape (by whole tracks, onto another net, by one grid
#    step) -> scripts/lefcheck.py; the same pins moved by 0 nm pass
build/results/damage-lef-%.result build/results/inside-lef-%.result: $(B)/%/layout.result scripts/lefcheck.py \
        tests/damage/lef_damage.py tests/damage/damage.tcl $(TECH)
	@$(DMG) lef $*
# 5: a Liberty cell_rise halved -> the re-simulation check (one simulation for all copies)
DMG_LIBR := $(DMG_LIB:%=build/results/damage-lib-%.result)
$(DMG_LIBR) &: lib/igdar__tt_025C_3v30.lib $(LAYOUTS) $(wildcard char/*.tcl) scripts/igdar.tcl $(DMGSRC)
	@$(DMG) lib tt_025C_3v30
# 6: no cell equals a kit cell (KLayout XOR), and the XOR finds a copied kit cell
build/results/xor-kit.result build/results/xor-selftest.result &: $(LAYOUTS) tests/damage/xor_kit.py
	@python3 tests/damage/xor_kit.py . $(CELLS)

DAMAGE_RESULTS := $(CELLS:%=build/results/damage-spacing-%.result) $(DMG_TWIN:%=build/results/inside-spacing-%.result) \
                  $(DMG_DEV:%=build/results/damage-contact-%.result) \
                  $(DMG_FUNC) $(CELLS:%=build/results/damage-lef-%.result) $(CELLS:%=build/results/inside-lef-%.result) \
                  $(DMG_LIBR) \
                  build/results/xor-kit.result build/results/xor-selftest.result
EXTRA_RESULTS += $(DAMAGE_RESULTS)
damage: $(DAMAGE_RESULTS)
.PHONY: damage
