# Igdar platform for OpenROAD, in the shape of an OpenROAD-flow-scripts
# platform config.mk (export VAR = value, grouped by stage). The named part
# lives here; the files that need numbers (tracks, power grid, taps) are
# generated from tech/rules.tcl by flow/platform.tcl into $(PLATFORM_BUILD).
# Cell names come from the registry (cells/*/cell.tcl) via flow/registry.tcl.
# Included by mk/block.mk; read by flow/*.tcl through the environment.
IGDAR_ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
IGDAR_REG      := tclsh $(IGDAR_ROOT)/flow/registry.tcl
export PLATFORM       := igdar
export PLATFORM_DIR   := $(IGDAR_ROOT)/flow/platform
export PLATFORM_BUILD := $(IGDAR_ROOT)/build/block/platform

#-----------------------------------------------------------------------------
# Tech / libs
#-----------------------------------------------------------------------------
# The kit's technology LEF, used where it lies: layers, rules and vias are the
# kit's; our site is its own LEF (lef/igdar_site.lef), so nothing is replaced.
export TECH_LEF   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF     := $(IGDAR_ROOT)/lef/igdar_site.lef $(sort $(wildcard $(IGDAR_ROOT)/lef/igdar__*.lef))
export LIB_FILES  := $(IGDAR_ROOT)/lib/igdar__tt_025C_3v30.lib
export SLOW_LIB_FILES := $(IGDAR_ROOT)/lib/igdar__ss_100C_2v97.lib
export FAST_LIB_FILES := $(IGDAR_ROOT)/lib/igdar__ff_n40C_3v63.lib
# cell GDS are built by the cell pipeline (never committed)
export GDS_DIR    := $(IGDAR_ROOT)/build/cells

#-----------------------------------------------------------------------------
# Synthesis (Yosys)
#-----------------------------------------------------------------------------
export TIEHI_CELL_AND_PORT := $(shell $(IGDAR_REG) tie 1)
export TIELO_CELL_AND_PORT := $(shell $(IGDAR_REG) tie 0)

#-----------------------------------------------------------------------------
# Floorplan
#-----------------------------------------------------------------------------
export PLACE_SITE    := igdar_site
export MAKE_TRACKS   := $(PLATFORM_BUILD)/make_tracks.tcl
# IO pins: met3 horizontal, met2 vertical (the kit's preferred directions)
export IO_PLACER_H   := met3
export IO_PLACER_V   := met2
export TAP_CELL_NAME := $(shell $(IGDAR_REG) tap)
export TAPCELL_TCL   := $(PLATFORM_BUILD)/tapcell.tcl
export PDN_TCL       := $(PLATFORM_BUILD)/pdn.tcl

#-----------------------------------------------------------------------------
# Place
#-----------------------------------------------------------------------------
# fill and decap cells, widest first (decaps fill the gaps where they fit)
export FILL_CELLS    := $(shell $(IGDAR_REG) fill)
# cells without devices (tap, fill): absent from Magic's extracted netlist, so
# left out of the LVS reference netlist too
export NODEVICE_CELLS := $(shell $(IGDAR_REG) nodevice)
# row-biased cells: CELL PIN BIASCELL BIASPIN per entry (cells/*/cell.tcl -bias);
# flow/pnr.tcl puts one BIASCELL in every row holding such a cell, like taps
export BIAS_CELLS    := $(shell $(IGDAR_REG) bias)

#-----------------------------------------------------------------------------
# Route
#-----------------------------------------------------------------------------
# Pins are li1 pads on template track crossings; the router reaches them with
# an mcon from met1 (li1 stays inside the cells, as in the kit's hd flow).
export MIN_ROUTING_LAYER := met1
export MAX_ROUTING_LAYER := met4
# parasitics: OpenRCX with the kit's calibre-derived rules, where they lie, one
# SPEF per RC corner (6_final_<rc>.spef); tech/spec.tcl rc_rules names them
export RCX_CORNERS   := min nom max
export RCX_RULES_min := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
export RCX_RULES_nom := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
export RCX_RULES_max := $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre

#-----------------------------------------------------------------------------
# Timing (OpenSTA)
#-----------------------------------------------------------------------------
# one STA corner per Liberty variable above, each with the SPEF of the RC
# corner it pairs with (tech/spec.tcl rc_pairs: slow with max, typical with
# nom, fast with min): NAME:LIBERTY_VARIABLE:RC_CORNER
export STA_CORNERS   := tt:LIB_FILES:nom ss:SLOW_LIB_FILES:max ff:FAST_LIB_FILES:min
