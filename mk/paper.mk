# Paper comparison (the specification, section 6): "Compact and Power Efficient MOS-NDR
# Muller C-Elements", section 4: the area ratio (2.506 vs
# 0.312 um2) and power crossover (above 1 GHz) recomputed for igdar__ndrc4_1 and
# igdar__ctree4_1.  Compare only, never pass/fail: deliberately NOT in
# EXTRA_RESULTS.  Writes reports/paper_compare.md, decks under build/paper/, the
# plot build/reports/paper_power.png.  ~2.5 min on one core (ten decks).
reports/paper_compare.md: char/paper.tcl scripts/pngplot.py scripts/lib.tcl \
        cells/ndrc/igdar__ndrc4_1.sch cells/ctree/igdar__ctree4_1.sch \
        $(B)/igdar__ndrc4_1/layout.result $(B)/igdar__ctree4_1/layout.result $(B)/igdar__inv_1/layout.result
	@$(TCLSH) char/paper.tcl
.PHONY: paper
paper: reports/paper_compare.md
# part of the library build (`make`), not of `make test`
all: paper
