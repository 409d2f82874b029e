# Planted faults (the specification, section 7; tests/faults/faults.tcl; what is changed and how:
# tests/cases/faults/<fault>.txt).  Each result PASSes only when the named
# check catches the damaged copy (built under build/faults/ at test time) and
# passes the undamaged copy built the same way.  A fault whose cell is not in
# the registry yet (drswap: igdar__drlatch_1) is inactive and has no result.
# Needs: Makefile variables B, TECH, TCLSH; MC_CI_N from mk/mc.mk.
FLT    := $(TCLSH) tests/faults/faults.tcl
FLTSRC := tests/faults/faults.tcl tests/faults/gatecut.py tests/damage/plan.py scripts/lib.tcl \
          scripts/mag_cell.tcl char/mc.tcl char/ndr.tcl $(TECH) $(SPEC)
ifeq ($(filter help clean,$(MAKECMDGOALS)),)
FLT_LIST := $(shell $(FLT) list 2>/dev/null)
endif
define FLT_RULE
build/results/fault-$(1)-$(2).result: $(B)/$(2)/layout.result $(B)/$(2)/schematic.result \
        $(B)/igdar__inv_1/layout.result $(BIASLAY) tests/cases/faults/$(1).txt $(FLTSRC) $(wildcard cells/*/*.v)
	@$(FLT) run $(1) $$(MC_CI_N)
endef
$(foreach f,$(FLT_LIST),$(eval $(call FLT_RULE,$(word 1,$(subst :, ,$(f))),$(word 2,$(subst :, ,$(f))))))
FLT_RESULTS := $(foreach f,$(FLT_LIST),build/results/fault-$(subst :,-,$(f)).result)
EXTRA_RESULTS += $(FLT_RESULTS)
faults: $(FLT_RESULTS)
.PHONY: faults
