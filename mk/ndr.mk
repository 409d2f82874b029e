# MOS-NDR characterisation report (the specification, sections 1 and 6): NDR I-V, hold-window margins, levels,
# inverter drive and a transient per cell at 5 corners x the spec's 3.3 V supplies
# (tech/spec.tcl vdds: 2.97/3.30/3.63 V), plus the
# inner-NMOS length study.  A report, not a pass/fail check: deliberately NOT in
# EXTRA_RESULTS.  Writes reports/ndr.md, decks and data under build/ndr/, PNG plots
# under build/reports/.  Uses the extracted R+C netlists (hence the layout deps).
NDRCELLS := $(filter igdar__ndrc%,$(CELLS))
reports/ndr.md: char/ndr.tcl tech/spec.tcl scripts/pngplot.py $(wildcard cells/ndrc/*.sch cells/ndrcb/*.sch) \
        $(NDRCELLS:%=$(B)/%/layout.result) $(B)/igdar__inv_1/layout.result $(BIASLAY)
	@$(TCLSH) char/ndr.tcl
# the same at the 5 V supplies (4.50 / 5.00 / 5.50 V; 5 V operation: the specification, section 5), without the L study
reports/ndr_5v0.md: char/ndr.tcl tech/spec.tcl scripts/pngplot.py $(wildcard cells/ndrc/*.sch cells/ndrcb/*.sch) \
        $(NDRCELLS:%=$(B)/%/layout.result) $(B)/igdar__inv_1/layout.result $(BIASLAY)
	@$(TCLSH) char/ndr.tcl -supply 5v0
.PHONY: ndr
ndr: reports/ndr.md reports/ndr_5v0.md
# part of the library build (`make`), not of `make test`
all: ndr
