# Command cases (tests/cli.tcl, tests/cases/cli/*.txt): a wrong kit, an unknown
# cell or spec entry must stop with a clear error; the release gate must refuse
# while a check fails or an UNMET row stands; the Monte Carlo CI check must
# fail one sample short of the spec's mc_ci_n (tests/cases/mc). Each case is one result.
CLI_CASES   := $(basename $(notdir $(wildcard tests/cases/cli/*.txt)))
CLI_RESULTS := $(CLI_CASES:%=build/results/cli-%.result)
build/results/cli-%.result: tests/cases/cli/%.txt tests/cli.tcl tests/unmet.tcl scripts/lib.tcl scripts/igdar.tcl char/mc.tcl \
        $(wildcard tests/cases/mc/*/*/*.sum) $(SPEC)
	@$(TCLSH) tests/cli.tcl $*
EXTRA_RESULTS += $(CLI_RESULTS)
