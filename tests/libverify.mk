# The independent Liberty check (tests/libverify.tcl, gate libverify): every
# entry of every cell's group in each committed Liberty (lib/) re-measured on
# the cell's extracted netlist with a stimulus and a measurement of its own
# (the characteriser's code is not used). One result per corner and cell,
# build/results/libverify-CORNER-CELL.result, so make runs them side by side:
# every table at three points at tt_025C_3v30, one arc per timing type, one
# pin's capacitance and one slew corner of setup/hold at the other corners.
# A check that stops without a verdict leaves a FAIL result, never none.
# Not yet part of make test: on this release's Liberty it fails 36 cell-corners
# (README, "Views"); `make libverify` runs it.
# Needs: Makefile variables B, BIASLAY, TCLSH, SPEC, CELLS_3v3, CELLS_5v0,
# LIBCORNERS_3v3, LIBCORNERS_5v0.
LV    := $(TCLSH) tests/libverify.tcl
LVSRC := tests/libverify.tcl tests/liberty_read.tcl scripts/lib.tcl $(SPEC)
LV_RESULTS :=
# 1 corner, 2 cell
define LV_RULE
build/results/libverify-$(1)-$(2).result: lib/igdar__$(1).lib $(B)/$(2)/layout.result $(BIASLAY) $(LVSRC)
	@mkdir -p $$(@D); rm -f $$@
	@$(LV) check $(1) $(2) || [ -s $$@ ] || echo "IGDAR libverify-$(1) $(2) FAIL the check stopped without a verdict (see its output above)" > $$@
LV_RESULTS += build/results/libverify-$(1)-$(2).result
endef
$(foreach v,3v3 5v0,$(foreach k,$(LIBCORNERS_$(v)),$(foreach c,$(CELLS_$(v)),$(eval $(call LV_RULE,$(k),$(c))))))
libverify: $(LV_RESULTS)
.PHONY: libverify
