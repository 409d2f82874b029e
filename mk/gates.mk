# The gate table (tests/gates.tcl, tests/gatecheck.tcl): every -run case is one
# result, build/results/gatecase-GATE-CASE.result, PASS when the real gate code
# gave the case's verdict. build/gates.mk holds their rules, written from the
# table. tests/run.tcl judges the table against the whole run.
# Needs: Makefile variables LAYOUTS, TCLSH, SPEC.
# every -run case may read any built cell, the procedures and its case folder
GATECASE_DEPS := $(LAYOUTS) $(SPEC) scripts/lib.tcl $(wildcard tests/cases/gates/*/*)
GATES_MK := build/gates.mk
$(GATES_MK): tests/gates.tcl tests/gatecheck.tcl
	@mkdir -p $(@D)
	@$(TCLSH) tests/gatecheck.tcl mk > $@.tmp && mv $@.tmp $@
ifeq ($(filter help clean,$(MAKECMDGOALS)),)
include $(GATES_MK)
endif
EXTRA_RESULTS += $(GATECASE_RESULTS)
gatecases: $(GATECASE_RESULTS)
.PHONY: gatecases
