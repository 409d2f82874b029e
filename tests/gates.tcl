# Igdar's gate table: every check that gives a verdict against a limit, and
# the planted cases that show it bite just past that limit and pass just inside
# it. Read by tests/gatecheck.tcl (its header says how cases run); tests/run.tcl
# fails the run when a result is judged by no gate here, when a gate lacks, for
# one of its labels, a just-inside (PASS) or a just-past (FAIL) case, or when a
# case did not get its verdict.
#
#   gate NAME -limit TEXT -judges {PATTERNS} -labels {LABELS}
#       -judges: glob patterns over "STEP WHAT" of the result files it writes
#       -labels: the sides of its limit and the kinds of input it judges
#   case GATE NAME -labels {LABELS} -verdict PASS|FAIL (-run {CMD} | -result NAME) ?-expect TEXT?
#       "just": one 5 nm grid step for geometry, about 5 % of an analogue limit,
#       one count for counts.

# ============================================================ per cell
gate schematic -limit "xschem writes the cell's .subckt; every device pin reaches another pin or a port, every port a device" \
    -judges {{schematic *}} -labels {dangling}

gate layout -limit "the layout script runs and Magic writes GDS, LVS and R+C netlists" \
    -judges {{layout *}} -labels {script_error}

gate cell_drc -limit "Magic drc(full) 0 errors and the kit's KLayout deck (feol, beol, offgrid) 0 errors, the cell between two taps" \
    -judges {{drc *}} -labels {li1_spacing poly_spacing magic klayout}

gate lvs -limit "netgen with the kit's setup: circuits match uniquely, no property errors (W and L within the kit's 1 % tolerance)" \
    -judges {{lvs *}} -labels {net property}

gate lefcheck -limit "every LEF pin rectangle lies on a GDS shape of its own net and layer" \
    -judges {{lefcheck *}} -labels {offshape}

gate sim_level -limit "extracted cell against its Verilog model: every output level within the cell's stated limit of its rail (10 %, 35 %/40 %/45 % for the MOS-NDR cells), the inverter behind a reduced-swing output within 10 %" \
    -judges {{sim-* *}} -labels {tt_low tt_high ss_low ss_high 5v_low 5v_high inv_behind logic}

gate tie_level -limit "tie output within 5 % of VDD of its rail with 10 uA pulled against it" \
    -judges {{sim-* igdar__tie*}} -labels {HI LO}

gate bias_dc -limit "bias cell: unit NMOS current / input PMOS current 1 +/- 0.10, NB between 0.8 and 2.2 V" \
    -judges {{sim-* igdar__ndrbias*}} -labels {ratio_low ratio_high nb_low nb_high}

gate decap_c -limit "decap capacitance above 1 fF at 1 MHz" \
    -judges {{sim-* igdar__decap*}} -labels {low}

# ============================================================ library
gate abut_array -limit "every ordered pair of row cells abutted, three rows with taps: Magic and KLayout 0 errors" \
    -judges {{abut array}} -labels {overlap gap}

gate tapnet -limit "between taps, the inverter's PMOS body is VPWR and its NMOS body VGND" \
    -judges {{tapnet *}} -labels {body}

gate views_committed -limit "the committed lef/ and lib/ equal the regenerated views, file by file" \
    -judges {{views committed}} -labels {differs missing extra}

gate sta_lib -limit "OpenSTA reads each Liberty without error or warning and times the chain" \
    -judges {{sta *}} -labels {error nopath}

gate sta_latch -limit "OpenSTA times the latch case and its report holds every '# expect:' line of the SDC" \
    -judges {{sta_latch *}} -labels {expect}

gate models_check -limit "one deck with the kit's section whole and with its FET file cut (igdar::models) gives the same waveforms within 1 uV at every process corner" \
    -judges {{models-check *}} -labels {high low}

gate resim -limit "a Liberty entry re-simulated lies within the spec's resim_tol (10 %) of its table value" \
    -judges {{resim *}} -labels {high low}

gate char -limit "characterisation of a cell at a Liberty corner: its Liberty function strings equal the Verilog model on every input vector; a MOS-NDR edge starts at least 5 % of VDD beyond the slew threshold it crosses first (H1 over 55 %, L2 under 40 %); a C-element's Y drifts under 0.2 % of VDD in the last ns before the related pin moves" \
    -judges {{char-* *}} -labels {func held_high held_low settled}

gate xor_kit -limit "no cell's diff/poly/met1 equals a kit cell's (KLayout XOR)" \
    -judges {{xor kit} {xor selftest}} -labels {equal}

gate mc_ci -limit "Monte Carlo: every sample of every claimed condition holds and switches, at least the spec's mc_ci_n samples each" \
    -judges {{mc *}} -labels {count set reset hold_high hold_low level}

# ============================================================ blocks
gate block_synth -limit "the synthesised netlist holds registry cells only" \
    -judges {{block-synth *}} -labels {unmapped}

gate block_cover -limit "every logic, tie and bias cell of the registry placed and routed in the test block" \
    -judges {{block-cover *}} -labels {missing}

gate block_pnr -limit "zero detailed-route violations, no unrouted net, no row stretch without a tap longer than the span (28.08 um)" \
    -judges {{block-pnr *}} -labels {violations unrouted tap_span}

gate block_merge -limit "Magic merges the routed DEF over the cells' GDS: no DEF read error, every placed master read from its cell GDS" \
    -judges {{block-merge *}} -labels {broken}

gate block_drc -limit "merged block or column GDS: Magic drc(full) 0 and KLayout 0" \
    -judges {{block-drc *} {datapath-drc *}} -labels {met1}

gate block_lvs -limit "merged block or column GDS extracted matches its netlist (netgen)" \
    -judges {{block-lvs *} {datapath-lvs *}} -labels {open}

gate block_sta -limit "OpenSTA, each Liberty corner with the SPEF of its RC corner: setup slack >= 0 at every corner against the SDC's clock (the spec's sta_clock_ns), no loop left for OpenSTA to cut" \
    -judges {{block-sta *}} -labels {slack_tt slack_ss slack_ff loop}

# ============================================================ datapath
gate datapath_stim -limit "the handshake stimulus proves its own coverage claims; model and both netlists agree under iverilog" \
    -judges {{datapath-stim *}} -labels {coverage}

gate datapath_column -limit "the full-custom column is drawn from its plan" \
    -judges {{datapath-column *}} -labels {broken}

gate datapath_pex -limit "the extracted datapath holds every port and probe net" \
    -judges {{datapath-pex *}} -labels {missing}

gate datapath_sim -limit "extracted datapath against its model at every interval: done, q, r0/r1 within 10 % of VDD, MOS-NDR outputs within 35 %" \
    -judges {{datapath-sim-* *}} -labels {level early}

gate datapath_mc -limit "datapath Monte Carlo: every sample passes every check at every claimed supply" \
    -judges {{datapath-mc *}} -labels {sample}

# ============================================================ the run itself
gate env_check -limit "check-env stops with a clear error on a wrong kit name, a missing kit file, a Python without klayout or no KLayout-PEX" \
    -judges {{check-env *}} -labels {kit kit_files python kpex}

gate names -limit "an unknown cell or spec name stops with a clear error" \
    -judges {{names *}} -labels {cell spec}

gate spec_sections -limit "every entry of tech/spec.tcl names a section of the specification (1-12)" \
    -judges {{spec-check *}} -labels {no_section range}

gate release -limit "no release while a check fails or the UNMET list holds a row" \
    -judges {{release *}} -labels {failed row}

gate gate_table -limit "every gate here has, for each label, a just-inside and a just-past case; every result of the run is judged by a gate" \
    -judges {{gate-table *} {gate-results *}} -labels {missing_case orphan}

# ============================================================ cases
# -result cases are other steps' results: a damage, fault, synth or command case
# PASSes only when its planted input got the verdict written here (a damage or
# fault result also holds its undamaged control copy, which must pass the gate).

case schematic real_cells -labels {dangling} -verdict PASS -result {schematic igdar__*}
case schematic one_label_removed -labels {dangling} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/sch_dangling tclsh scripts/igdar.tcl schematic igdar__inv_1} \
    -expect {net1 reaches one device pin only}

case layout real_cells -labels {script_error} -verdict PASS -result {layout igdar__*}
case layout unknown_rule -labels {script_error} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/lay_unknown_rule tclsh scripts/igdar.tcl layout igdar__inv_1} \
    -expect {no entry 'no_such_rule'}

case sim_level swap_damage -labels {logic} -verdict FAIL -result damage-swap-*
case sim_level cut_damage -labels {logic} -verdict FAIL -result damage-cut-*
case sim_level drswap_fault -labels {logic} -verdict FAIL -result fault-drswap-igdar__drlatch_1
case sim_level drswapf_fault -labels {logic} -verdict FAIL -result fault-drswapf-igdar__drlatch_1
case sim_level real_cells -labels {logic} -verdict PASS -result {sim-* igdar__*}

case resim halved -labels {low} -verdict FAIL -result damage-lib-*
case resim real_lib -labels {high low} -verdict PASS -result resim-*
# char: the step's own verdict code (char/liberty.tcl check_functions,
# judge_held, run_corner) on planted inputs (tests/char_cases.tcl)
case char func_wrong -labels {func} -verdict FAIL -run {tclsh tests/char_cases.tcl func igdar__nand2_1 {Y {!(A|B)}}} \
    -needs {tests/char_cases.tcl char/liberty.tcl} -expect {gives 0 at 01, model 1}
case char func_right -labels {func} -verdict PASS -run {tclsh tests/char_cases.tcl func igdar__nand2_1 {Y {!(A&B)}}} \
    -needs {tests/char_cases.tcl char/liberty.tcl}
case char held_high_past -labels {held_high} -verdict FAIL -run {tclsh tests/char_cases.tcl held high past} \
    -needs {tests/char_cases.tcl char/liberty.tcl} -expect {margins 4.7 % over the 55 %}
case char held_high_inside -labels {held_high} -verdict PASS -run {tclsh tests/char_cases.tcl held high inside} \
    -needs {tests/char_cases.tcl char/liberty.tcl}
case char held_low_past -labels {held_low} -verdict FAIL -run {tclsh tests/char_cases.tcl held low past} \
    -needs {tests/char_cases.tcl char/liberty.tcl} -expect {4.7 % under the 40 %}
case char held_low_inside -labels {held_low} -verdict PASS -run {tclsh tests/char_cases.tcl held low inside} \
    -needs {tests/char_cases.tcl char/liberty.tcl}
case char settled_past -labels {settled} -verdict FAIL -run {tclsh tests/char_cases.tcl settled past} \
    -needs {tests/char_cases.tcl char/liberty.tcl} -expect {Y not settled before the related pin}
case char settled_inside -labels {settled} -verdict PASS -run {tclsh tests/char_cases.tcl settled inside} \
    -needs {tests/char_cases.tcl char/liberty.tcl}
case char real_cells -labels {func held_high held_low settled} -verdict PASS -result {char-* igdar__*}

case mc_ci n19 -labels {count} -verdict FAIL -result cli-mc_ci_n_19
case mc_ci n20 -labels {count} -verdict PASS -result cli-mc_ci_n_20
case mc_ci halfwidth_fault -labels {hold_low} -verdict FAIL -result fault-halfwidth-igdar__ndrc4_1
case mc_ci halfwidthb_fault -labels {hold_low} -verdict FAIL -result fault-halfwidthb-igdar__ndrcb4_1

case block_synth counter4 -labels {unmapped} -verdict FAIL -result synthcase-counter4
case block_synth latch -labels {unmapped} -verdict FAIL -result synthcase-latch
case block_synth real_blocks -labels {unmapped} -verdict PASS -result block-synth-*

case env_check nokit -labels {kit} -verdict FAIL -result cli-nokit
case env_check no_kit_files -labels {kit_files} -verdict FAIL -result cli-no_kit_files
case env_check python_no_klayout -labels {python} -verdict FAIL -result cli-python_no_klayout
case env_check kpex_missing -labels {kpex} -verdict FAIL -result cli-kpex_missing
case env_check kit_ok -labels {kit kit_files python kpex} -verdict PASS -result cli-kit_ok

case names unknown_cell -labels {cell} -verdict FAIL -result cli-unknown_cell
case names unknown_spec -labels {spec} -verdict FAIL -result cli-unknown_spec
case names known_cell -labels {cell} -verdict PASS -result cli-known_cell
case names known_spec -labels {spec} -verdict PASS -result cli-known_spec

case names spec_cite -labels {spec} -verdict PASS -result cli-spec_cite

case spec_sections no_section -labels {no_section} -verdict FAIL -result cli-spec_no_section
case spec_sections section_13 -labels {range} -verdict FAIL -result cli-spec_section_13
case spec_sections section_12 -labels {no_section range} -verdict PASS -result cli-spec_section_12

case release one_failed -labels {failed} -verdict FAIL -result cli-release_fail
case release one_row -labels {row} -verdict FAIL -result cli-release_row
case release clean -labels {failed row} -verdict PASS -result cli-release_clean

case gate_table no_fail_case -labels {missing_case} -verdict FAIL \
    -run {tclsh tests/gatecheck.tcl table tests/cases/gates/table_no_fail_case.tcl} -expect {no case just past (FAIL)}
case gate_table orphan -labels {orphan} -verdict FAIL \
    -run {tclsh tests/gatecheck.tcl results tests/cases/gates/table_orphan} -expect {frobnicate-igdar__inv_1}
case gate_table judged -labels {orphan} -verdict PASS \
    -run {tclsh tests/gatecheck.tcl results tests/cases/gates/table_judged}
case gate_table complete -labels {missing_case} -verdict PASS \
    -run {tclsh tests/gatecheck.tcl table tests/cases/gates/table_complete.tcl}

# ---- flow gates
# (flow/: the block flows, their STA and their settings against the spec)
gate spec_compare -limit "every SDC, derate, limit (Liberty max_transition / max_capacitance, utilisation, tap span, routing layers), block design and Liberty/RC corner pair the flows use equals tech/spec.tcl (a Liberty pin's max_capacitance: at most the spec's)" \
    -judges {{spec-compare *}} -labels {sdc derate clock max_transition max_capacitance utilisation tap_span routing rc_pair designs}

gate bias_per_row -limit "every row holding a row-biased cell holds exactly one bias cell, which feeds that row's bias pins (placed blocks and the datapath columns)" \
    -judges {{bias-rows *}} -labels {missing extra foreign column}

# block_sta: OpenSTA rerun on a copy of the test block's SDC with its clock 2 %
# shorter / longer than the worst path of one corner (that corner timed alone);
# an acknowledge loop closed on chip, left to OpenSTA or cut in the SDC
case block_sta slack_tt_past -labels {slack_tt} -verdict FAIL \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_tt_past scale tt 0.98} \
    -needs {build/results/block-sta-igdar_block.result flow/block.tcl flow/sta.tcl} -expect {tt slack -}
case block_sta slack_tt_inside -labels {slack_tt} -verdict PASS \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_tt_inside scale tt 1.02} \
    -needs {build/results/block-sta-igdar_block.result flow/block.tcl flow/sta.tcl}
case block_sta slack_ss_past -labels {slack_ss} -verdict FAIL \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_ss_past scale ss 0.98} \
    -needs {build/results/block-sta-igdar_block.result flow/block.tcl flow/sta.tcl} -expect {ss slack -}
case block_sta slack_ss_inside -labels {slack_ss} -verdict PASS \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_ss_inside scale ss 1.02} \
    -needs {build/results/block-sta-igdar_block.result flow/block.tcl flow/sta.tcl}
case block_sta slack_ff_past -labels {slack_ff} -verdict FAIL \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_ff_past scale ff 0.98} \
    -needs {build/results/block-sta-igdar_block.result flow/block.tcl flow/sta.tcl} -expect {ff slack -}
case block_sta slack_ff_inside -labels {slack_ff} -verdict PASS \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_ff_inside scale ff 1.02} \
    -needs {build/results/block-sta-igdar_block.result flow/block.tcl flow/sta.tcl}
case block_sta loop_open -labels {loop} -verdict FAIL \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_loop_open netlist tests/cases/gates/flow_sta_loop open.sdc} \
    -needs {flow/block.tcl flow/sta.tcl} -expect {cut by OpenSTA at c B->Y}
case block_sta loop_cut -labels {loop} -verdict PASS \
    -run {tclsh flow/block.tcl stacase igdar_block flow_sta_loop_cut netlist tests/cases/gates/flow_sta_loop cut.sdc} \
    -needs {flow/block.tcl flow/sta.tcl} -expect {cut by the SDC at c B->Y}
case block_sta real_blocks -labels {slack_tt slack_ss slack_ff loop} -verdict PASS -result block-sta-*

# block_pnr: the verdict on OpenROAD's files (taps.rows, nets.status,
# route_drc.rpt) of tests/cases/gates/flow_pnr_* (README there)
case block_pnr span_28085 -labels {tap_span} -verdict FAIL \
    -run {tclsh flow/block.tcl judge pnr tests/cases/gates/flow_pnr_span_28085} \
    -needs {build/block/platform/.done flow/block.tcl} -expect {28.085 um without a tap}
case block_pnr span_28100 -labels {tap_span} -verdict FAIL \
    -run {tclsh flow/block.tcl judge pnr tests/cases/gates/flow_pnr_span_28100} \
    -needs {build/block/platform/.done flow/block.tcl} -expect {28.100 um without a tap}
case block_pnr one_violation -labels {violations} -verdict FAIL \
    -run {tclsh flow/block.tcl judge pnr tests/cases/gates/flow_pnr_one_violation} \
    -needs {build/block/platform/.done flow/block.tcl} -expect {1 detailed-route violation}
case block_pnr one_unrouted -labels {unrouted} -verdict FAIL \
    -run {tclsh flow/block.tcl judge pnr tests/cases/gates/flow_pnr_one_unrouted} \
    -needs {build/block/platform/.done flow/block.tcl} -expect {1 unrouted net: v1}
case block_pnr inside -labels {violations unrouted tap_span} -verdict PASS \
    -run {tclsh flow/block.tcl judge pnr tests/cases/gates/flow_pnr_inside} \
    -needs {build/block/platform/.done flow/block.tcl} -expect {tap span worst 28.080 um}
case block_pnr real_blocks -labels {violations unrouted tap_span} -verdict PASS -result block-pnr-*

# block_cover / block_merge: copies of the test block's netlists and DEF
case block_cover no_nor2 -labels {missing} -verdict FAIL \
    -run {tclsh flow/block.tcl covercase igdar_block flow_cover_no_nor2 igdar__nor2_1} \
    -needs {build/results/block-cover-igdar_block.result flow/block.tcl} -expect {6_final.v lacks igdar__nor2_1}
case block_cover copy -labels {missing} -verdict PASS \
    -run {tclsh flow/block.tcl covercase igdar_block flow_cover_copy} \
    -needs {build/results/block-cover-igdar_block.result flow/block.tcl}
case block_cover real_blocks -labels {missing} -verdict PASS -result block-cover-*
case block_merge no_gds -labels {broken} -verdict FAIL \
    -run {tclsh flow/block.tcl mergecase igdar_block flow_merge_no_gds ud4 igdar__nosuch_1} \
    -needs {build/results/block-merge-igdar_block.result flow/block.tcl flow/mag_merge.tcl} -expect {placed but read from no cell GDS: igdar__nosuch_1}
case block_merge copy -labels {broken} -verdict PASS \
    -run {tclsh flow/block.tcl mergecase igdar_block flow_merge_copy} \
    -needs {build/results/block-merge-igdar_block.result flow/block.tcl flow/mag_merge.tcl}
case block_merge real_blocks -labels {broken} -verdict PASS -result block-merge-*

# spec_compare: one value of one file changed in a copy (-sub), SDC values by
# 5 %, the tap span by one 5 nm step, names by one name
case spec_compare as_built -labels {sdc derate clock max_transition max_capacitance utilisation tap_span routing rc_pair designs} -verdict PASS \
    -run {tclsh flow/spec_compare.tcl -print} -needs {build/results/spec-compare-flows.result}
case spec_compare same_value_written_otherwise -labels {sdc} -verdict PASS \
    -run {tclsh flow/spec_compare.tcl -print -sub tests/cases/block/igdar_block.sdc {set_load 0.01} {set_load 0.0100}} \
    -needs {build/results/spec-compare-flows.result}
case spec_compare real_run -labels {sdc derate clock max_transition max_capacitance utilisation tap_span routing rc_pair designs} -verdict PASS -result spec-compare-flows
case spec_compare sdc_load_5pc -labels {sdc} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub tests/cases/block/igdar_block.sdc {set_load 0.01} {set_load 0.0105}} \
    -needs {build/results/spec-compare-flows.result} -expect {load all_outputs: 0.0105, spec 0.01}
case spec_compare sdc_period_5pc -labels {sdc} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub tests/cases/block/igdar_block.sdc {-period 11.3} {-period 11.87}} \
    -needs {build/results/spec-compare-flows.result} -expect {clock vclk period: 11.87, spec 11.3}
case spec_compare derate_added -labels {derate} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub tests/cases/block/igdar_block.sdc {set_load 0.01 [all_outputs]} {set_load 0.01 [all_outputs]; set_timing_derate -late 1.05}} \
    -needs {build/results/spec-compare-flows.result} -expect {set_timing_derate -late 1.05, spec none}
case spec_compare completion_5pc -labels {clock} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub tech/spec.tcl {igdar_dp_t 3.55} {igdar_dp_t 3.73}} \
    -needs {build/results/spec-compare-flows.result} -expect {sta_clock_ns igdar_dp_t}
case spec_compare completion_report_5pc -labels {clock} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub reports/datapath.md {3.52-3.55} {3.52-3.73}} \
    -needs {build/results/spec-compare-flows.result} -expect {dp_completion_ns igdar_dp_t = the longest set/reset/en delay of pnr_t}
case spec_compare max_transition_5pc -labels {max_transition} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub lib/igdar__tt_025C_3v30.lib {default_max_transition : 2.5;} {default_max_transition : 2.625;}} \
    -needs {build/results/spec-compare-flows.result} -expect {default_max_transition: 2.625, spec 2.5}
case spec_compare max_capacitance_5pc -labels {max_capacitance} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -subfirst lib/igdar__tt_025C_3v30.lib {max_capacitance : 0.05000;} {max_capacitance : 0.05250;}} \
    -needs {build/results/spec-compare-flows.result} -expect {max_capacitance: 0.0525, spec 0.05}
case spec_compare max_capacitance_lower -labels {max_capacitance} -verdict PASS \
    -run {tclsh flow/spec_compare.tcl -print -subfirst lib/igdar__tt_025C_3v30.lib {max_capacitance : 0.05000;} {max_capacitance : 0.04750;}} \
    -needs {build/results/spec-compare-flows.result}
case spec_compare utilisation_5pc -labels {utilisation} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub tests/cases/block/config.mk {CORE_UTILIZATION := 40} {CORE_UTILIZATION := 42}} \
    -needs {build/results/spec-compare-flows.result} -expect {CORE_UTILIZATION: 42, spec 40}
case spec_compare tap_span_5nm -labels {tap_span} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub build/block/platform/tapcell.tcl {igdar_tap_span_max 28.080} {igdar_tap_span_max 28.085}} \
    -needs {build/results/spec-compare-flows.result} -expect {igdar_tap_span_max: 28.085, spec 28.08}
case spec_compare routing_met5 -labels {routing} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub flow/platform/config.mk {MAX_ROUTING_LAYER := met4} {MAX_ROUTING_LAYER := met5}} \
    -needs {build/results/spec-compare-flows.result} -expect {MAX_ROUTING_LAYER: met5, spec met4}
case spec_compare ss_with_nom -labels {rc_pair} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub flow/platform/config.mk {ss:SLOW_LIB_FILES:max} {ss:SLOW_LIB_FILES:nom}} \
    -needs {build/results/spec-compare-flows.result} -expect {RC corner: nom, spec max}
case spec_compare wrong_sdc -labels {designs} -verdict FAIL \
    -run {tclsh flow/spec_compare.tcl -print -sub datapath/config_t.mk {datapath/igdar_dp_t.sdc} {datapath/igdar_dp_n.sdc}} \
    -needs {build/results/spec-compare-flows.result} -expect {SDC_FILE: datapath/igdar_dp_n.sdc, spec datapath/igdar_dp_t.sdc}

# bias_per_row: small placed DEFs and a drawn column (.mag + extracted .spice)
# in tests/cases/gates/flow_bias_* (README there), judged by flow/bias_rows.tcl
case bias_per_row one_per_row -labels {missing extra foreign} -verdict PASS \
    -run {tclsh flow/bias_rows.tcl def flow_bias_one_per_row tests/cases/gates/flow_bias_def/one_per_row.def.txt -print} \
    -needs {flow/bias_rows.tcl} -expect {2 row-biased cell(s) in 2 row(s)}
case bias_per_row one_feeds_two_rows -labels {missing foreign} -verdict FAIL \
    -run {tclsh flow/bias_rows.tcl def flow_bias_shared tests/cases/gates/flow_bias_def/shared.def.txt -print} \
    -needs {flow/bias_rows.tcl} -expect {row ROW_1 holds u1 and no bias cell} -expect {u1/NB (row ROW_1) fed by b0 of row ROW_0}
case bias_per_row two_in_a_row -labels {extra} -verdict FAIL \
    -run {tclsh flow/bias_rows.tcl def flow_bias_two tests/cases/gates/flow_bias_def/two_in_row.def.txt -print} \
    -needs {flow/bias_rows.tcl} -expect {row ROW_0 holds 2 bias cells}
case bias_per_row crossed -labels {foreign} -verdict FAIL \
    -run {tclsh flow/bias_rows.tcl def flow_bias_crossed tests/cases/gates/flow_bias_def/crossed.def.txt -print} \
    -needs {flow/bias_rows.tcl} -expect {u0/NB (row ROW_0) fed by b1 of row ROW_1}
case bias_per_row column_one_per_row -labels {column} -verdict PASS \
    -run {tclsh flow/bias_rows.tcl column flow_bias_col_ok tests/cases/gates/flow_bias_col/flow_bias_col_ok.mag tests/cases/gates/flow_bias_col/flow_bias_col_ok.spice -print} \
    -needs {flow/bias_rows.tcl} -expect {2 row-biased cell(s) in 2 row(s)}
case bias_per_row column_shared -labels {column} -verdict FAIL \
    -run {tclsh flow/bias_rows.tcl column flow_bias_col_shared tests/cases/gates/flow_bias_col/flow_bias_col_shared.mag tests/cases/gates/flow_bias_col/flow_bias_col_shared.spice -print} \
    -needs {flow/bias_rows.tcl} -expect {fed by b0 of row y 0.000}
case bias_per_row real_blocks -labels {missing extra foreign} -verdict PASS -result bias-rows-igdar_*
case bias_per_row real_columns -labels {column} -verdict PASS -result bias-rows-col_*
# ---- electrical gates
# The sims', the views', OpenSTA's, the re-simulation's, the Monte Carlo's, the
# datapath's and the CI time's verdicts, each judged by its real code on planted
# inputs just inside and just past its limit: synthetic waveforms and curves
# (tests/cases/gates/elec_*, tests/cases/mc/curves), copies of committed inputs
# with one change (tests/elec_cases.tcl), copies of a real run's output with one
# planted change (datapath/dp.tcl pexcheck, simcheck). "Just": 1 % of VDD for a
# level (0.2 % for a tie, 10 mV for the bias output, 1 % for the bias ratio),
# 5 % of the limit for a capacitance, a margin or a Liberty value, one count,
# one net, one grid step.
gate ci_time -limit "the CI run timed on a clean clone (reports/ci_time.md) within the spec's 60 min on 2 cores: over it, or timed on more cores, is an UNMET row" \
    -judges {{ci-time *}} -labels {time cores}

# sim_level: the sim's level verdict (igdar::level_verdict) through its bench plan
# (igdar::judge_sim) on waveforms at the limit -/+ 1 % of VDD (elec_sim_level/make_waves.tcl)
case sim_level tt_inv1_inside -labels {tt_low tt_high} -verdict PASS -expect {worst output 9.0% of VDD from rail (limit 10%)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__inv_1 tests/cases/gates/elec_sim_level/tt_inv1_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level tt_inv1_past_low -labels {tt_low} -verdict FAIL -expect {(11.0 % of VDD from its rail), model 0} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__inv_1 tests/cases/gates/elec_sim_level/tt_inv1_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level tt_inv1_past_high -labels {tt_high} -verdict FAIL -expect {(11.0 % of VDD from its rail), model 1} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__inv_1 tests/cases/gates/elec_sim_level/tt_inv1_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level tt_ndrc2_inside -labels {tt_low tt_high} -verdict PASS -expect {worst output 34.0% of VDD from rail (limit 35%)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/tt_ndrc2_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level tt_ndrc2_past_low -labels {tt_low} -verdict FAIL -expect {(36.0 % of VDD from its rail), model 0} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/tt_ndrc2_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level tt_ndrc2_past_high -labels {tt_high} -verdict FAIL -expect {(36.0 % of VDD from its rail), model 1} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/tt_ndrc2_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level ss_inv1_inside -labels {ss_low ss_high} -verdict PASS -expect {worst output 9.0% of VDD from rail (limit 10%)} \
    -run {tclsh scripts/igdar.tcl judge-sim ss_100C_2v97 igdar__inv_1 tests/cases/gates/elec_sim_level/ss_inv1_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level ss_inv1_past_low -labels {ss_low} -verdict FAIL -expect {(11.0 % of VDD from its rail), model 0} \
    -run {tclsh scripts/igdar.tcl judge-sim ss_100C_2v97 igdar__inv_1 tests/cases/gates/elec_sim_level/ss_inv1_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level ss_inv1_past_high -labels {ss_high} -verdict FAIL -expect {(11.0 % of VDD from its rail), model 1} \
    -run {tclsh scripts/igdar.tcl judge-sim ss_100C_2v97 igdar__inv_1 tests/cases/gates/elec_sim_level/ss_inv1_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level ss_ndrc2_inside -labels {ss_low ss_high} -verdict PASS -expect {worst output 34.0% of VDD from rail (limit 35%)} \
    -run {tclsh scripts/igdar.tcl judge-sim ss_100C_2v97 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/ss_ndrc2_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level ss_ndrc2_past_low -labels {ss_low} -verdict FAIL -expect {(36.0 % of VDD from its rail), model 0} \
    -run {tclsh scripts/igdar.tcl judge-sim ss_100C_2v97 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/ss_ndrc2_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level ss_ndrc2_past_high -labels {ss_high} -verdict FAIL -expect {(36.0 % of VDD from its rail), model 1} \
    -run {tclsh scripts/igdar.tcl judge-sim ss_100C_2v97 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/ss_ndrc2_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level 5v_inv1_inside -labels {5v_low 5v_high} -verdict PASS -expect {worst output 9.0% of VDD from rail (limit 10%)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_5v00 igdar__inv_1 tests/cases/gates/elec_sim_level/5v_inv1_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level 5v_inv1_past_low -labels {5v_low} -verdict FAIL -expect {(11.0 % of VDD from its rail), model 0} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_5v00 igdar__inv_1 tests/cases/gates/elec_sim_level/5v_inv1_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level 5v_inv1_past_high -labels {5v_high} -verdict FAIL -expect {(11.0 % of VDD from its rail), model 1} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_5v00 igdar__inv_1 tests/cases/gates/elec_sim_level/5v_inv1_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level 5v_ndrcb4_inside -labels {5v_low 5v_high} -verdict PASS -expect {worst output 39.0% of VDD from rail (limit 40%)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_5v00 igdar__ndrcb4_1 tests/cases/gates/elec_sim_level/5v_ndrcb4_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level 5v_ndrcb4_past_low -labels {5v_low} -verdict FAIL -expect {(41.0 % of VDD from its rail), model 0} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_5v00 igdar__ndrcb4_1 tests/cases/gates/elec_sim_level/5v_ndrcb4_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level 5v_ndrcb4_past_high -labels {5v_high} -verdict FAIL -expect {(41.0 % of VDD from its rail), model 1} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_5v00 igdar__ndrcb4_1 tests/cases/gates/elec_sim_level/5v_ndrcb4_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level inv_behind_inside -labels {inv_behind} -verdict PASS -expect {inverter behind restores full rail (worst 9.0%, limit 10%)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/inv_behind_inside.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level inv_behind_past_low -labels {inv_behind} -verdict FAIL -expect {inverter after Y at 0.363 V (11.0 % of VDD from its rail)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/inv_behind_past_low.txt} \
    -needs {{$(wildcard cells/*/*.v)}}
case sim_level inv_behind_past_high -labels {inv_behind} -verdict FAIL -expect {inverter after Y at 2.937 V (11.0 % of VDD from its rail)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrc2_1 tests/cases/gates/elec_sim_level/inv_behind_past_high.txt} \
    -needs {{$(wildcard cells/*/*.v)}}

# tie_level: 4.8 % / 5.2 % of VDD from the rail at 3.3 V
case tie_level hi_inside -labels {HI} -verdict PASS -expect {4.8 % of VDD from its rail} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__tiehi_1 tests/cases/gates/elec_tie_level/hi_inside.txt}
case tie_level hi_past -labels {HI} -verdict FAIL -expect {5.2 % of VDD from its rail} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__tiehi_1 tests/cases/gates/elec_tie_level/hi_past.txt}
case tie_level lo_inside -labels {LO} -verdict PASS -expect {4.8 % of VDD from its rail} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__tielo_1 tests/cases/gates/elec_tie_level/lo_inside.txt}
case tie_level lo_past -labels {LO} -verdict FAIL -expect {5.2 % of VDD from its rail} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__tielo_1 tests/cases/gates/elec_tie_level/lo_past.txt}

# bias_dc: ratio 0.91 / 0.89 and 1.09 / 1.11, NB 0.81 / 0.79 V and 2.19 / 2.21 V
case bias_dc inside_low -labels {ratio_low nb_low} -verdict PASS -expect {NB = 0.810 V (0.8-2.2); unit NMOS 14.56 uA / input PMOS 16.00 uA = 0.910} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 tests/cases/gates/elec_bias_dc/inside_low.txt}
case bias_dc inside_high -labels {ratio_high nb_high} -verdict PASS -expect {NB = 2.190 V (0.8-2.2); unit NMOS 17.44 uA / input PMOS 16.00 uA = 1.090} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 tests/cases/gates/elec_bias_dc/inside_high.txt}
case bias_dc ratio_low_past -labels {ratio_low} -verdict FAIL -expect {= 0.890 (1 +/- 0.10)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 tests/cases/gates/elec_bias_dc/ratio_low_past.txt}
case bias_dc ratio_high_past -labels {ratio_high} -verdict FAIL -expect {= 1.110 (1 +/- 0.10)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 tests/cases/gates/elec_bias_dc/ratio_high_past.txt}
case bias_dc nb_low_past -labels {nb_low} -verdict FAIL -expect {NB = 0.790 V (0.8-2.2)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 tests/cases/gates/elec_bias_dc/nb_low_past.txt}
case bias_dc nb_high_past -labels {nb_high} -verdict FAIL -expect {NB = 2.210 V (0.8-2.2)} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 tests/cases/gates/elec_bias_dc/nb_high_past.txt}

# decap_c: 1.05 / 0.95 fF (limit: above 1 fF)
case decap_c inside -labels {low} -verdict PASS -expect {C = 1.05 fF} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__decap_4 tests/cases/gates/elec_decap_c/inside.txt}
case decap_c past -labels {low} -verdict FAIL -expect {C = 0.95 fF} \
    -run {tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__decap_4 tests/cases/gates/elec_decap_c/past.txt}

# views_committed: the regenerated views against copies of lef/ and lib/
case views_committed same -labels {differs missing extra} -verdict PASS -run {tclsh tests/elec_cases.tcl views same} \
    -needs {build/results/views-committed.result tests/elec_cases.tcl} -expect {files equal}
case views_committed one_digit -labels {differs} -verdict FAIL -run {tclsh tests/elec_cases.tcl views differs} \
    -needs {build/results/views-committed.result tests/elec_cases.tcl} -expect {lib/igdar__tt_025C_3v30.lib differs}
case views_committed one_missing -labels {missing} -verdict FAIL -run {tclsh tests/elec_cases.tcl views missing} \
    -needs {build/results/views-committed.result tests/elec_cases.tcl} -expect {lef/igdar__inv_1.lef not committed}
case views_committed one_extra -labels {extra} -verdict FAIL -run {tclsh tests/elec_cases.tcl views extra} \
    -needs {build/results/views-committed.result tests/elec_cases.tcl} -expect {lib/igdar__tt_025C_3v30_copy.lib not regenerated}

# sta_lib: one syntax error in a Liberty copy; one connection taken from a one-cell chain
case sta_lib real_libs -labels {error nopath} -verdict PASS -result sta-igdar__*
case sta_lib syntax_error -labels {error} -verdict FAIL -run {tclsh tests/elec_cases.tcl sta-syntax tt_025C_3v30} \
    -needs {lib/igdar__tt_025C_3v30.lib tests/elec_cases.tcl scripts/sta_check.tcl} -expect {syntax error}
case sta_lib one_path -labels {nopath} -verdict PASS \
    -run {tclsh scripts/igdar.tcl sta lib/igdar__tt_025C_3v30.lib -netlist tests/cases/gates/elec_sta_chain/sta_onepath.v} \
    -needs {lib/igdar__tt_025C_3v30.lib scripts/sta_check.tcl} -expect {through the onepath case}
case sta_lib no_path -labels {nopath} -verdict FAIL \
    -run {tclsh scripts/igdar.tcl sta lib/igdar__tt_025C_3v30.lib -netlist tests/cases/gates/elec_sta_chain/sta_nopath.v} \
    -needs {lib/igdar__tt_025C_3v30.lib scripts/sta_check.tcl} -expect {no path timed}

# sta_latch: the latch case's SDC, and a copy with one '# expect:' line the report cannot match
case sta_latch real_sdc -labels {expect} -verdict PASS \
    -run {tclsh scripts/igdar.tcl sta lib/igdar__tt_025C_3v30.lib latch -sdc tests/cases/sta_latch.sdc} \
    -needs {lib/igdar__tt_025C_3v30.lib scripts/sta_check.tcl tests/cases/sta_latch.v tests/cases/sta_latch.sdc} -expect {through the latch case}
case sta_latch one_expect_unmatched -labels {expect} -verdict FAIL \
    -run {tclsh scripts/igdar.tcl sta lib/igdar__tt_025C_3v30.lib latch -sdc tests/cases/gates/elec_sta_latch/sta_latch.sdc} \
    -needs {lib/igdar__tt_025C_3v30.lib scripts/sta_check.tcl tests/cases/sta_latch.v} -expect {report lacks: Endpoint: l1 \(negative level-sensitive latch}

# resim: in the damage-lib copies (tests/damage/damage.tcl lib) a compared value
# 10.5 % above (cell_rise) and below (cell_fall) the re-simulated one is caught,
# 9.5 % above and below passes like the unchanged control
case resim past_10.5pct -labels {high low} -verdict FAIL -result damage-lib-*
case resim inside_9.5pct -labels {high low} -verdict PASS -result damage-lib-*

# mc_ci: one made-up sample per case (tests/cases/mc/curves), judged by mc::sample,
# mc::tally and mc::verdict: the margin 5 % of the NDR peak current inside or past
# the state's limit, the inverter's level 1 % of VDD
case mc_ci set_inside -labels {set} -verdict PASS -expect {0 failures in 1 samples} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/set_inside.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci set_past -labels {set} -verdict FAIL -expect {1 of 1 samples fail (set=1)} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/set_past.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci reset_inside -labels {reset} -verdict PASS -expect {0 failures in 1 samples} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/reset_inside.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci reset_past -labels {reset} -verdict FAIL -expect {1 of 1 samples fail (reset=1)} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/reset_past.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci hold_low_inside -labels {hold_low} -verdict PASS -expect {0 failures in 1 samples} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/hold_low_inside.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci hold_low_past -labels {hold_low} -verdict FAIL -expect {1 of 1 samples fail (hold-low=1)} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/hold_low_past.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci hold_high_inside -labels {hold_high} -verdict PASS -expect {0 failures in 1 samples} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/hold_high_inside.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci hold_high_past -labels {hold_high} -verdict FAIL -expect {1 of 1 samples fail (hold-high=1)} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/hold_high_past.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci level_inside -labels {level} -verdict PASS -expect {0 failures in 1 samples} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/level_inside.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci level_high_past -labels {level} -verdict FAIL -expect {1 of 1 samples fail (level=1)} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/level_high_past.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}
case mc_ci level_low_past -labels {level} -verdict FAIL -expect {1 of 1 samples fail (level=1)} -run {tclsh char/mc.tcl judge tests/cases/mc/curves/level_low_past.txt} \
    -needs {char/mc.tcl char/ndr.tcl {$(wildcard tests/cases/mc/curves/*.txt)}}

# datapath_mc: made-up rows of the CI run, none failing / one sample failing at 3.3 V
case datapath_mc none_failing -labels {sample} -verdict PASS \
    -run {tclsh datapath/dp.tcl mccheck tests/cases/gates/elec_dp_mc/none_failing col_n 1 -print} \
    -needs {datapath/dp.tcl char/mc.tcl cells/ndrc/cell.tcl tests/cases/gates/elec_dp_mc/none_failing/col_n/chunk0.rows} -expect {3.30 V: 1 samples, 0 fail}
case datapath_mc one_failing -labels {sample} -verdict FAIL \
    -run {tclsh datapath/dp.tcl mccheck tests/cases/gates/elec_dp_mc/one_failing col_n 1 -print} \
    -needs {datapath/dp.tcl char/mc.tcl cells/ndrc/cell.tcl tests/cases/gates/elec_dp_mc/one_failing/col_n/chunk0.rows} -expect {3.30 V: 1 samples, 1 fail}

# datapath_sim: a copy of the column's tt waveforms, a level at 9 % / 11 % of VDD
# (q), 34 % / 36 % (an MOS-NDR output), done rising just after the last arrival /
# one interval early
case datapath_sim q_level_inside -labels {level} -verdict PASS -expect {planted: qf0 at 3.003 V} \
    -run {tclsh datapath/dp.tcl simcheck col_n tt_025C_3v30 {level qf0 7 0.09}} \
    -needs {build/results/datapath-sim-tt_025C_3v30-col_n.result datapath/dp.tcl}
case datapath_sim q_level_past -labels {level} -verdict FAIL -expect {80.0 ns qf0=2.94 V, want 1} \
    -run {tclsh datapath/dp.tcl simcheck col_n tt_025C_3v30 {level qf0 7 0.11}} \
    -needs {build/results/datapath-sim-tt_025C_3v30-col_n.result datapath/dp.tcl}
case datapath_sim ndr_level_inside -labels {level} -verdict PASS -expect {planted: y0 at 1.122 V} \
    -run {tclsh datapath/dp.tcl simcheck col_n tt_025C_3v30 {level y0 7 0.34}} \
    -needs {build/results/datapath-sim-tt_025C_3v30-col_n.result datapath/dp.tcl}
case datapath_sim ndr_level_past -labels {level} -verdict FAIL -expect {80.0 ns y0=1.19 V, want 0} \
    -run {tclsh datapath/dp.tcl simcheck col_n tt_025C_3v30 {level y0 7 0.36}} \
    -needs {build/results/datapath-sim-tt_025C_3v30-col_n.result datapath/dp.tcl}
case datapath_sim done_on_time -labels {early} -verdict PASS -expect {planted: done at 3.30 V from 80.3 ns} \
    -run {tclsh datapath/dp.tcl simcheck col_n tt_025C_3v30 {at 7}} \
    -needs {build/results/datapath-sim-tt_025C_3v30-col_n.result datapath/dp.tcl}
case datapath_sim done_early -labels {early} -verdict FAIL -expect {70.0 ns done=3.30 V, want 0} \
    -run {tclsh datapath/dp.tcl simcheck col_n tt_025C_3v30 {early 7}} \
    -needs {build/results/datapath-sim-tt_025C_3v30-col_n.result datapath/dp.tcl}

# datapath_pex: a copy of the column's extracted netlist, whole / a probe net or a port renamed away
case datapath_pex whole -labels {missing} -verdict PASS -run {tclsh datapath/dp.tcl pexcheck col_n} \
    -needs {build/results/datapath-pex-col_n.result datapath/dp.tcl} -expect {36 ports, probes}
case datapath_pex probe_missing -labels {missing} -verdict FAIL -run {tclsh datapath/dp.tcl pexcheck col_n i0/A} \
    -needs {build/results/datapath-pex-col_n.result datapath/dp.tcl} -expect {(probe y0)}
case datapath_pex port_missing -labels {missing} -verdict FAIL -run {tclsh datapath/dp.tcl pexcheck col_n qt[3]} \
    -needs {build/results/datapath-pex-col_n.result datapath/dp.tcl} -expect {lacks the nets qt[3]}

# datapath_column: drawn from the cells' LEF; one cell's LEF 5 nm wider than its layout
case datapath_column real_columns -labels {broken} -verdict PASS -result datapath-column-*
case datapath_column lef_5nm_wider -labels {broken} -verdict FAIL -run {tclsh datapath/dp.tcl column n -wider igdar__or2_1} \
    -needs {datapath/dp.tcl datapath/route.tcl datapath/column.tcl} -expect {row cannot be filled}

# datapath_stim: the stimulus, and a copy whose one swapped pair leaves one C4 input subset unvisited
case datapath_stim real -labels {coverage} -verdict PASS -run {tclsh datapath/dp.tcl stim tests/cases/datapath/handshakes.txt} \
    -needs {build/results/datapath-stim-handshakes.result datapath/dp.tcl} -expect {every claim holds}
case datapath_stim one_subset_missed -labels {coverage} -verdict FAIL \
    -run {tclsh datapath/dp.tcl stim tests/cases/gates/elec_dp_stim/one_subset_missed.txt} \
    -needs {build/results/datapath-stim-handshakes.result datapath/dp.tcl} -expect {C4 0 set phase visits 15 of its 16 input subsets}

# ci_time: made-up reports at the limit, one second over it, on one core more
case ci_time at_limit -labels {time cores} -verdict PASS -run {tclsh tests/unmet.tcl ci-time tests/cases/gates/elec_ci_time/at_limit.md} \
    -needs {tests/unmet.tcl} -expect {no UNMET row}
case ci_time over_limit -labels {time} -verdict FAIL -run {tclsh tests/unmet.tcl ci-time tests/cases/gates/elec_ci_time/over_limit.md} \
    -needs {tests/unmet.tcl} -expect {CI time over the limit}
case ci_time three_cores -labels {cores} -verdict FAIL -run {tclsh tests/unmet.tcl ci-time tests/cases/gates/elec_ci_time/three_cores.md} \
    -needs {tests/unmet.tcl} -expect {CI time not measured on the specification's machine size}
# ---- layout gates
# Cell DRC, LVS, LEF, abutment array, tap wells, block DRC/LVS, kit XOR. The
# damage results (tests/damage, tests/cases/damage/*.txt) are carriers: damage-*
# PASSes when every damaged copy was caught and the undamaged control passed,
# inside-* when every just-inside twin passed the same check. Case folders:
# tests/cases/gates/geom_*.
# cell_drc: li.3 / poly.2 gaps one grid step (5 nm) under the rule table's
# li_sp / poly_sp, every cell (li1 everywhere; poly in the 20 cells with two
# poly shapes, e.g. igdar__ndrc4_1): both decks must name the rule; twins
# exactly at the rule on four cells (tests/damage/damage.tcl twin_cells): both
# decks clean; one case only Magic flags, one only the KLayout deck flags: each
# alone must fail the step.
case cell_drc gap_5nm_under -labels {li1_spacing} -verdict FAIL -result damage-spacing-*
case cell_drc gap_at_rule -labels {li1_spacing} -verdict PASS -result inside-spacing-*
case cell_drc poly_gap_5nm_under -labels {poly_spacing} -verdict FAIL -result damage-spacing-igdar__ndrc4_1
case cell_drc poly_gap_at_rule -labels {poly_spacing} -verdict PASS -result inside-spacing-igdar__ndrc4_1
case cell_drc magic_only -labels {magic} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/geom_drc_magic_only sh -c "tclsh scripts/igdar.tcl layout igdar__inv_1 && tclsh scripts/igdar.tcl drc igdar__inv_1"} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl} \
    -expect {IGDAR layout igdar__inv_1 PASS} -expect {klayout 0;} -expect {(poly.13)}
case cell_drc klayout_only -labels {klayout} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/geom_drc_klayout_only sh -c "tclsh scripts/igdar.tcl layout igdar__inv_1 && tclsh scripts/igdar.tcl drc igdar__inv_1"} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl} \
    -expect {IGDAR layout igdar__inv_1 PASS} -expect {magic 0 klayout} -expect {hvntm.2}
case cell_drc real_cells -labels {li1_spacing poly_spacing magic klayout} -verdict PASS -result {drc igdar__*}

# lvs: the kit's netgen setup compares W and L within 1 %. A device one grid
# step wider is past it at W 0.42 (1.2 %), inside it at W 0.75 (0.67 %; two
# steps, 1.33 %, are past it).
case lvs contact_damage -labels {net} -verdict FAIL -result damage-contact-*
case lvs gatecut_fault -labels {net} -verdict FAIL -result fault-gatecut-igdar__ndrc4_1
case lvs w425 -labels {property} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/geom_lvs_w425 sh -c "tclsh scripts/igdar.tcl schematic igdar__ndrc2_1 && tclsh scripts/igdar.tcl layout igdar__ndrc2_1 && tclsh scripts/igdar.tcl lvs igdar__ndrc2_1"} \
    -expect {IGDAR layout igdar__ndrc2_1 PASS} -expect {property errors} -expect {circuit1: 0.425 circuit2: 0.42}
case lvs w755 -labels {property} -verdict PASS \
    -run {env IGDAR_CASE=tests/cases/gates/geom_lvs_w755 sh -c "tclsh scripts/igdar.tcl schematic igdar__inv_1 && tclsh scripts/igdar.tcl layout igdar__inv_1 && tclsh scripts/igdar.tcl lvs igdar__inv_1"} \
    -expect {IGDAR layout igdar__inv_1 PASS}
case lvs w760 -labels {property} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/geom_lvs_w760 sh -c "tclsh scripts/igdar.tcl schematic igdar__inv_1 && tclsh scripts/igdar.tcl layout igdar__inv_1 && tclsh scripts/igdar.tcl lvs igdar__inv_1"} \
    -expect {IGDAR layout igdar__inv_1 PASS} -expect {circuit1: 0.76 circuit2: 0.75}
case lvs real_cells -labels {net property} -verdict PASS -result {lvs igdar__*}

# lefcheck: every pin moved by whole tracks, onto another net and by one grid
# step off its shape; the same pins moved by 0 nm
case lefcheck pin_moved -labels {offshape} -verdict FAIL -result damage-lef-*
case lefcheck pin_moved_0nm -labels {offshape} -verdict PASS -result inside-lef-*
case lefcheck real_cells -labels {offshape} -verdict PASS -result {lefcheck igdar__*}

# abut_array: the array of igdar__inv_1 (every ordered pair: inv|inv, three
# rows, taps) with one neighbour pair off abutment by one grid step each way,
# and exactly abutted; the real array of every cell.
case abut_array pair_overlap_5nm -labels {overlap} -verdict FAIL \
    -run {tclsh scripts/igdar.tcl abut -cells igdar__inv_1 -shift {igdar__inv_1 igdar__inv_1 -0.005} -print} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl} -expect {overlapping by 0.005 um}
case abut_array pair_gap_5nm -labels {gap} -verdict FAIL \
    -run {tclsh scripts/igdar.tcl abut -cells igdar__inv_1 -shift {igdar__inv_1 igdar__inv_1 0.005} -print} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl} -expect {0.005 um apart}
case abut_array pair_abutted -labels {overlap gap} -verdict PASS \
    -run {tclsh scripts/igdar.tcl abut -cells igdar__inv_1 -shift {igdar__inv_1 igdar__inv_1 0} -print} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_drc_count.tcl}
case abut_array real_array -labels {overlap gap} -verdict PASS -result abut-array

# tapnet: the tap without its p-tap contact, without its n-tap contacts
case tapnet no_ptap_contact -labels {body} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/geom_tap_no_ptap_contact sh -c "tclsh scripts/igdar.tcl layout igdar__tap_4 && tclsh scripts/igdar.tcl tapnet"} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_flat_ext.tcl} \
    -expect {IGDAR layout igdar__tap_4 PASS} -expect {nfet body igdar__inv_1_0.VNB, source igdar__tap_4_1.VGND}
case tapnet no_ntap_contact -labels {body} -verdict FAIL \
    -run {env IGDAR_CASE=tests/cases/gates/geom_tap_no_ntap_contact sh -c "tclsh scripts/igdar.tcl layout igdar__tap_4 && tclsh scripts/igdar.tcl tapnet"} \
    -needs {scripts/mag_place_drc.tcl scripts/mag_flat_ext.tcl} \
    -expect {IGDAR layout igdar__tap_4 PASS} -expect {pfet body igdar__inv_1_0.VPB, source igdar__tap_4_1.VPWR}
case tapnet real_tap -labels {body} -verdict PASS -result tapnet-igdar__tap_4

# block_drc, block_lvs: a copy of the merged block GDS (and of each datapath
# column) with a met1 bar one grid step under m1.1 (both decks: that rule only)
# and another with the bar exactly at it (both decks clean); the routed DEF
# with one net's wires removed (the column: one met2 track left out)
case block_drc met1_5nm_under -labels {met1} -verdict FAIL -result block-damage-igdar_block
case block_drc column_met1_5nm_under -labels {met1} -verdict FAIL -result datapath-damage-*
case block_drc met1_at_rule -labels {met1} -verdict PASS -result block-damage-igdar_block
case block_drc column_met1_at_rule -labels {met1} -verdict PASS -result datapath-damage-*
case block_drc real_blocks -labels {met1} -verdict PASS -result block-drc-*
case block_drc real_columns -labels {met1} -verdict PASS -result datapath-drc-*
case block_lvs open_net -labels {open} -verdict FAIL -result block-damage-igdar_block
case block_lvs column_open_net -labels {open} -verdict FAIL -result datapath-damage-*
case block_lvs real_blocks -labels {open} -verdict PASS -result block-lvs-*
case block_lvs real_columns -labels {open} -verdict PASS -result datapath-lvs-*

# xor_kit: a kit cell copied (and mirrored) is found; the same copy with one
# poly shape moved 5 nm is not (the self-test holds both); no cell equals one
case xor_kit kit_cell_copied -labels {equal} -verdict FAIL -result xor-selftest
case xor_kit kit_cell_moved_5nm -labels {equal} -verdict PASS -result xor-selftest
case xor_kit real_cells -labels {equal} -verdict PASS -result xor-kit

# models_check: the tt run against itself with one sample of v(y) moved
case models_check real_kit -labels {high low} -verdict PASS -result models-check-kit
case models_check moved_1.05uV -labels {high} -verdict FAIL -expect {worst difference 1.05e-06 V} \
    -run {tclsh scripts/igdar.tcl models-case 1.05e-6} -needs {build/results/models-check-kit.result}
case models_check moved_0.95uV -labels {high} -verdict PASS -run {tclsh scripts/igdar.tcl models-case 0.95e-6} -needs {build/results/models-check-kit.result}
case models_check moved_down_1.05uV -labels {low} -verdict FAIL -expect {worst difference 1.05e-06 V} \
    -run {tclsh scripts/igdar.tcl models-case -1.05e-6} -needs {build/results/models-check-kit.result}
case models_check moved_down_0.95uV -labels {low} -verdict PASS -run {tclsh scripts/igdar.tcl models-case -0.95e-6} -needs {build/results/models-check-kit.result}

# ---- extracted netlists
# pexcheck: the netlist every bench simulates (the R+C netlist, scripts/lib.tcl
# pex_recount) against Magic's C-only extraction of the same layout, net by net
# and pair by pair, and inv_1's Y against its known values (tests/cases/pexcheck/known.txt).
gate pexcheck -limit "every net's capacitance (to substrate plus every coupling) and every coupling pair of the simulated R+C netlist, subnodes merged, within 3 % of Magic's C-only extraction wherever over 0.1 fF; inv_1's Y total and its coupling to A within 3 % of their known values" \
    -judges {{pexcheck *}} -labels {net_high net_low pair_high pair_low pair_twice pair_dropped known}

# copies of a real netlist with one net's or one pair's capacitors changed (a
# case file in tests/cases/pexcheck/ names the change, igdar::pexcheck_case makes
# the copy): 3.5 % past the limit must FAIL, 2.5 % inside PASS; a coupling
# written twice or left out must FAIL, the same coupling written once as two
# halves or moved onto other subnodes of its nets PASS
case pexcheck real_cells -labels {net_high net_low pair_high pair_low pair_twice pair_dropped known} -verdict PASS -result {pexcheck igdar__*}
# NAME CELL LABEL VERDICT EXPECT: the case file tests/cases/pexcheck/NAME.txt plants
# the change in a copy of CELL's R+C netlist
foreach {name cell label verdict expect} {
    net_high_3.5  igdar__inv_1   net_high     FAIL {net Y 0.3928 fF, C-only 0.3795 fF}
    net_high_2.5  igdar__inv_1   net_high     PASS {}
    net_low_3.5   igdar__inv_1   net_low      FAIL {net Y 0.3662 fF, C-only 0.3795 fF}
    net_low_2.5   igdar__inv_1   net_low      PASS {}
    pair_high_3.5 igdar__ndrc4_1 pair_high    FAIL {coupling Y-a_37_108# 0.3670 fF, C-only 0.3546 fF}
    pair_high_2.5 igdar__ndrc4_1 pair_high    PASS {}
    pair_low_3.5  igdar__ndrc4_1 pair_low     FAIL {coupling Y-a_37_108# 0.3422 fF, C-only 0.3546 fF}
    pair_low_2.5  igdar__ndrc4_1 pair_low     PASS {}
    pair_twice    igdar__ndrc4_1 pair_twice   FAIL {coupling Y-a_37_108# 0.7092 fF}
    pair_split    igdar__ndrc4_1 pair_twice   PASS {}
    pair_dropped  igdar__ndrc4_1 pair_dropped FAIL {coupling Y-a_37_108# 0.0000 fF, C-only 0.3546 fF}
    pair_moved    igdar__ndrc4_1 pair_dropped PASS {}
} {
    case pexcheck $name -labels [list $label] -verdict $verdict {*}[expr {$expect eq "" ? {} : [list -expect $expect]}] \
        -run "tclsh scripts/igdar.tcl pexcheck-case tests/cases/pexcheck/$name.txt" \
        -needs [list build/cells/$cell/pexcheck.result tests/cases/pexcheck/$name.txt tests/cases/pexcheck/known.txt]
}
case pexcheck known_3.5_case -labels {known} -verdict FAIL -expect {net Y total 0.3795 fF, known 0.3929 fF} \
    -run {tclsh scripts/igdar.tcl pexcheck-case tests/cases/pexcheck/known_3.5_case.txt} \
    -needs {build/cells/igdar__inv_1/pexcheck.result tests/cases/pexcheck/known_3.5_case.txt tests/cases/pexcheck/known.txt tests/cases/pexcheck/known_3.5.txt}
case pexcheck known_2.5_case -labels {known} -verdict PASS -expect {net Y total 0.3795 fF (known 0.3891)} \
    -run {tclsh scripts/igdar.tcl pexcheck-case tests/cases/pexcheck/known_2.5_case.txt} \
    -needs {build/cells/igdar__inv_1/pexcheck.result tests/cases/pexcheck/known_2.5_case.txt tests/cases/pexcheck/known.txt tests/cases/pexcheck/known_2.5.txt}


# kpex: the extraction checked by a second tool. KLayout-PEX's 2.5D engine on
# each cell's GDS against Magic's C-only netlist, net by net, the tools'
# conventions aligned in one place (scripts/kpex.tcl kpex_conventions).
gate kpex -limit "KLayout-PEX's 2.5D extraction of each cell's GDS against Magic's C-only netlist, conventions aligned (scripts/kpex.tcl kpex_conventions): every net's total over 0.1 fF within 15 %, or listed (tests/cases/kpex/listed.txt) and then an UNMET row with its numbers (a listed net within 15 % fails); a net in one tool only fails; a shape moved 40 nm moves both tools' figure of its net the same way" \
    -judges {{kpex *}} -labels {net_high net_low listed net_missing geometry}

# the verdict code on copies of igdar__inv_1's real figures (tests/cases/kpex/*.txt,
# igdar::kpex_case): KLayout-PEX's total of Y made 16 % over / under Magic's must
# FAIL, 14 % PASS; Y listed and 16 % over PASSes with its UNMET row, listed and
# within fails; a capacitor to a net only Magic has must FAIL naming it. The
# geometry: the li1 strap of inv_1's Y moved 40 nm toward A's gate contact,
# extracted by both tools (tests/cases/gates/geom_kpex_move), must move both
# figures of Y the same way; copies of the real figures with only Magic's Y
# moved, or the two moved apart, must FAIL.
case kpex real_cells -labels {net_high net_low listed net_missing} -verdict PASS -result {kpex igdar__*}
foreach {c v l e} {
    net_high_16 FAIL net_high {net Y KLayout-PEX 0.4403 fF, Magic 0.3795 fF (+16.00%)}
    net_high_14 PASS net_high {worst net Y +14.00%}
    net_low_16  FAIL net_low  {net Y KLayout-PEX 0.3188 fF, Magic 0.3795 fF (-16.00%)}
    net_low_14  PASS net_low  {worst net Y -14.00%}
    listed_off  PASS listed   {UNMET extraction tools disagree | igdar__inv_1 net Y (planted for the gate case) | KLayout-PEX 0.4403 fF, Magic 0.3795 fF (+16.00%)}
    listed_within FAIL listed {net Y KLayout-PEX 0.3824 fF, Magic 0.3795 fF (+0.75%) is listed as off but is within 15 %}
    net_missing FAIL net_missing {nets in one tool and not the other: Magic net stray_m1}
    moved_magic_only FAIL geometry {one tool's figure did not move}
    moved_apart FAIL geometry {they move apart}
    moved_both  PASS geometry {both down}
} {
    case kpex $c -labels [list $l] -verdict $v -expect $e \
        -run [list tclsh scripts/igdar.tcl kpex-case tests/cases/kpex/$c.txt] \
        -needs [list build/cells/igdar__inv_1/kpex.result scripts/kpex.tcl tests/cases/kpex/$c.txt tests/cases/kpex/listed.txt tests/cases/kpex/listed_inv1_Y.txt]
}
case kpex moved_40nm -labels {geometry} -verdict PASS \
    -run {env IGDAR_CASE=tests/cases/gates/geom_kpex_move sh -c "tclsh scripts/igdar.tcl layout igdar__inv_1 && tclsh scripts/igdar.tcl kpex-move igdar__inv_1 Y"} \
    -needs {build/cells/igdar__inv_1/kpex.result scripts/kpex.tcl scripts/kpex_caps.py scripts/kpex-requirements.txt} \
    -expect {IGDAR layout igdar__inv_1 PASS} -expect {both up}
