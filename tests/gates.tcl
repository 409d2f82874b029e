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

gate resim -limit "a Liberty entry re-simulated lies within the spec's resim_tol (10 %) of its table value" \
    -judges {{resim *}} -labels {high low}

gate xor_kit -limit "no cell's diff/poly/met1 equals a kit cell's (KLayout XOR)" \
    -judges {{xor kit} {xor selftest}} -labels {equal}

gate mc_ci -limit "Monte Carlo: every sample of every claimed condition holds and switches, at least the spec's mc_ci_n samples each" \
    -judges {{mc *}} -labels {count set reset hold_high hold_low level}

# ============================================================ blocks
gate block_synth -limit "the synthesised netlist holds registry cells only" \
    -judges {{block-synth *}} -labels {unmapped}

gate block_cover -limit "every logic, tie and bias cell of the registry placed and routed in the test block" \
    -judges {{block-cover *}} -labels {missing}

gate block_pnr -limit "zero detailed-route violations, no unrouted net, no row stretch without a tap longer than the span" \
    -judges {{block-pnr *}} -labels {violations unrouted tap_span}

gate block_merge -limit "Magic merges the routed DEF over the cells' GDS" \
    -judges {{block-merge *}} -labels {broken}

gate block_drc -limit "merged block or column GDS: Magic drc(full) 0 and KLayout 0" \
    -judges {{block-drc *} {datapath-drc *}} -labels {met1}

gate block_lvs -limit "merged block or column GDS extracted matches its netlist (netgen)" \
    -judges {{block-lvs *} {datapath-lvs *}} -labels {open}

gate block_sta -limit "OpenSTA with the Liberty corners and SPEF: setup slack >= 0 at every corner against the spec's clock" \
    -judges {{block-sta *}} -labels {slack}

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
gate env_check -limit "check-env stops with a clear error on a wrong kit, a missing FLOW_HOME or a Python without klayout" \
    -judges {{check-env *}} -labels {kit flow_home python}

gate names -limit "an unknown cell or spec name stops with a clear error" \
    -judges {{names *}} -labels {cell spec}

gate release -limit "no release while a check fails or the UNMET list holds a row" \
    -judges {{release *}} -labels {failed row}

gate gate_table -limit "every gate here has, for each label, a just-inside and a just-past case" \
    -judges {{gate-table *}} -labels {missing_case}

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

case mc_ci n19 -labels {count} -verdict FAIL -result cli-mc_ci_n_19
case mc_ci n20 -labels {count} -verdict PASS -result cli-mc_ci_n_20
case mc_ci halfwidth_fault -labels {hold_low} -verdict FAIL -result fault-halfwidth-igdar__ndrc4_1
case mc_ci halfwidthb_fault -labels {hold_low} -verdict FAIL -result fault-halfwidthb-igdar__ndrcb4_1

case block_synth counter4 -labels {unmapped} -verdict FAIL -result synthcase-counter4
case block_synth latch -labels {unmapped} -verdict FAIL -result synthcase-latch
case block_synth real_blocks -labels {unmapped} -verdict PASS -result block-synth-*

case env_check nokit -labels {kit} -verdict FAIL -result cli-nokit
case env_check no_flow_home -labels {flow_home} -verdict FAIL -result cli-no_flow_home
case env_check python_no_klayout -labels {python} -verdict FAIL -result cli-python_no_klayout
case env_check kit_ok -labels {kit flow_home python} -verdict PASS -result cli-kit_ok

case names unknown_cell -labels {cell} -verdict FAIL -result cli-unknown_cell
case names unknown_spec -labels {spec} -verdict FAIL -result cli-unknown_spec
case names known_cell -labels {cell} -verdict PASS -result cli-known_cell
case names known_spec -labels {spec} -verdict PASS -result cli-known_spec

case release one_failed -labels {failed} -verdict FAIL -result cli-release_fail
case release one_row -labels {row} -verdict FAIL -result cli-release_row
case release clean -labels {failed row} -verdict PASS -result cli-release_clean

case gate_table no_fail_case -labels {missing_case} -verdict FAIL \
    -run {tclsh tests/gatecheck.tcl table tests/cases/gates/table_no_fail_case.tcl} -expect {no case just past (FAIL)}
case gate_table complete -labels {missing_case} -verdict PASS \
    -run {tclsh tests/gatecheck.tcl table tests/cases/gates/table_complete.tcl}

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
