# Igdar specification: every number and list that the user's request
# (../shared/refs/mission.md, quoted there, not here) and the issues built on it
# fix, once. Read by the Makefile (build/spec.mk, written by
# `tclsh scripts/igdar.tcl spec-mk`), the steps and checks (through scripts/lib.tcl),
# the report writers and tests/run.tcl, whose UNMET list compares what a run
# built and measured with these values. Read a value with [igdar::spec NAME],
# which stops with an error on an unknown name, like [igdar::rule NAME].
namespace eval igdar {
    variable S
    # sourced anew (a script that sources lib.tcl twice): the table starts empty,
    # so only a name given twice in this file is an error
    array unset S
    array set S {}
    # sdef NAME VALUE COMMENT -- a value (a number, a list or a dict), once
    proc sdef {name value comment} {
        variable S
        if {[info exists S($name)]} { error "igdar spec: '$name' defined twice" }
        set S($name) $value
    }
    proc spec {name} {
        variable S
        if {![info exists S($name)]} { error "igdar spec has no entry '$name'" }
        return $S($name)
    }
}

namespace eval igdar {
    # ---- supplies -----------------------------------------------------------
    sdef supplies {3v3 {nom 3.30 tol 0.10} 5v0 {nom 5.00 tol 0.10}} \
        "3.3 V +/- 10 % (the specification, sections 1 and 6) and 5.0 V +/- 10 % (5 V operation, section 5)"
    # the low, nominal and high VDD of each supply: nominal -/+ its tolerance, to
    # 0.01 V (3v3: 2.97 3.30 3.63); every corner and condition below takes its
    # VDD from here, none is typed
    proc spec_vdds {supplies} {
        set o {}
        dict for {v s} $supplies {
            set nom [dict get $s nom]; set tol [dict get $s tol]
            dict set o $v [lmap x [list [expr {$nom * (1 - $tol)}] $nom [expr {$nom * (1 + $tol)}]] {format %.2f $x}]
        }
        return $o
    }
    sdef vdds [spec_vdds [spec supplies]] \
        "each supply's low, nominal and high VDD (nominal -/+ its tolerance)"
    # ---- corners ------------------------------------------------------------
    # A corner is named as the kit names its own: process, temperature, VDD
    # (ss_100C_2v97 = ss models, 100 C, 2.97 V). The typical corner sits at the
    # nominal VDD, the slow one at the low and the fast one at the high VDD of
    # the specification's supply (the kit's own libraries put them at 3.00 / 3.60 V
    # for 3.3 V; ours follow the specification: 2.97 / 3.63 V).
    sdef corner_kinds {tt {temp 25 at 1} ss {temp 100 at 0} ff {temp -40 at 2}} \
        "per model corner: its temperature (C) and which VDD of the supply (0 low, 1 nominal, 2 high)"
    proc corner_name {lib temp vdd} {
        # (not through expr: it would read 025 as an octal number)
        if {$temp < 0} { set t n[format %02d [expr {-$temp}]] } else { set t [format %03d $temp] }
        return ${lib}_${t}C_[string map {. v} [format %.2f $vdd]]
    }
    proc spec_corners {} {
        set o {}
        dict for {v xs} [spec vdds] {
            dict for {lib k} [spec corner_kinds] {
                set x [lindex $xs [dict get $k at]]
                dict set o [corner_name $lib [dict get $k temp] $x] [list lib $lib temp [dict get $k temp] vdd $x supply $v]
            }
        }
        return $o
    }
    sdef libcorners [spec_corners] \
        "Liberty corners: the typical, slow and fast corner of each supply (tt_025C_3v30 ss_100C_2v97 ff_n40C_3v63, tt_025C_5v00 ss_100C_4v50 ff_n40C_5v50)"
    sdef simcorners [lmap {k c} [spec libcorners] {expr {[dict get $c lib] in {tt ss} ? $k : [continue]}}] \
        "function sims of the extracted cells against the Verilog model: a typical and a slow corner of each supply (the specification, section 9)"
    # ---- Monte Carlo ----------------------------------------------------------
    sdef mc_rule "every sample holds and switches" \
        "the specification, section 6: the extracted C4 and the full datapath hold and switch correctly in every sample"
    sdef mc_vdd [spec vdds] \
        "supplies the Monte Carlo runs at (low, nominal, high): the specification, section 6, asks 3.3 V +/- 10 %; a value off the supply's bounds is an UNMET row"
    sdef mc_process {mc} \
        "the kit's process section (mismatch switched on), run at the low, nominal and high supply"
    sdef mc_mismatch {ss_mm ff_mm sf_mm fs_mm} \
        "the kit's mismatch sections at the skewed corners, run at the low and high supply"
    sdef mc_full_n 1000   "Monte Carlo samples per condition in the full run (make mc)"
    sdef mc_ci_n   20     "Monte Carlo samples per claimed condition in make test"
    sdef dp_mc_n   120    "datapath Monte Carlo samples per supply in the full run (make datapath-mc)"
    sdef dp_mc_ci_n 1     "datapath Monte Carlo samples per claimed supply in make test"
    # ---- checks -----------------------------------------------------------------
    sdef resim_tol 0.10   "a Liberty table entry re-simulated must lie within 10 % (the request)"
    sdef ci_limit_min 60  "the full CI check ends within 60 minutes (the request)"
    sdef ci_limit_cores 2 "... on a machine of 2 cores (the user's limit)"
    # ---- cells --------------------------------------------------------------------
    # every cell the request names, with the registry name it is built as and the
    # release it belongs to (later: issue 10's cells, not built yet)
    sdef cells {
        igdar__ndrc2_1   {what "MOS-NDR inverted C-element, 2 inputs" release 1}
        igdar__ndrc4_1   {what "MOS-NDR inverted C-element, 4 inputs" release 1}
        igdar__ndrc6_1   {what "MOS-NDR inverted C-element, 6 inputs" release 1}
        igdar__cstk2_1   {what "stacked C-element, 2 inputs" release 1}
        igdar__cstk4_1   {what "stacked C-element, 4 inputs" release 1}
        igdar__ctree4_1  {what "tree-and-latch C-element, 4 inputs" release 1}
        igdar__drlatch_1 {what "dual-rail latch" release 1}
        igdar__or2_1     {what OR2 release 1}
        igdar__nand2_1   {what NAND2 release 1}
        igdar__nor2_1    {what NOR2 release 1}
        igdar__inv_1     {what "inverter x1" release 1}
        igdar__inv_2     {what "inverter x2" release 1}
        igdar__inv_4     {what "inverter x4" release 1}
        igdar__buf_2     {what "buffer x2" release 1}
        igdar__buf_4     {what "buffer x4" release 1}
        igdar__tiehi_1   {what tie-high release 1}
        igdar__tielo_1   {what tie-low release 1}
        igdar__tap_4     {what tap release 1}
        igdar__fill_1    {what "fill 1" release 1}
        igdar__fill_2    {what "fill 2" release 1}
        igdar__fill_4    {what "fill 4" release 1}
        igdar__decap_4   {what decap release 1}
        igdar__nmaj3p_1  {what "MOBILE inverted-majority gate NMAJ3, positive-edge-triggered (PET), 3.3 V" release 2}
        igdar__nmaj3n_1  {what "MOBILE inverted-majority gate NMAJ3, negative-edge-triggered (NET), 3.3 V" release 2}
    } "the request's cells"
    sdef systems {
        datapath {what "8-bit dual-rail register with completion detection" release 1 results datapath-*}
        pipeline {what "single-phase clocked pipeline of alternating PET and NET NMAJ3 gates with latches, the paper's four-gate experiment, highest clock in every Monte Carlo sample" release 2 results pipeline-*}
    } "the request's systems beyond single cells; results: the result files that show one built"
    sdef datapath_builds {
        col_n {what "full-custom column, MOS-NDR C-elements"}
        col_t {what "full-custom column, tree-and-latch C-elements"}
        pnr_n {what "Yosys + OpenROAD, MOS-NDR C-elements"}
        pnr_t {what "Yosys + OpenROAD, tree-and-latch C-elements"}
    } "the four datapath builds (the request: both ways, each with the NDR and the tree-and-latch C-element)"
    sdef datapath_figures {area set_ns energy_pj} \
        "reported for every datapath build: area, completion delay, energy per handshake"
    sdef datapath_mc_builds {col_n} \
        "datapath builds whose Monte Carlo the request asks for (the MOS-NDR one)"
    # ---- planted faults and damage ---------------------------------------------------
    sdef faults {
        gatecut   {cell igdar__ndrc4_1   caught {lvs function} what "C4 with the gate of the NDR device's inner NMOS cut from its inverter"}
        drswap    {cell igdar__drlatch_1 caught {function}     what "dual-rail latch with data and enable swapped"}
        halfwidth {cell igdar__ndrc4_1   caught {montecarlo}   what "C4 with that inner NMOS at half width"}
    } "the three planted faults of the request and the checks that must catch them"
    sdef damage_kinds {
        spacing {what "a spacing cut below the rule" caught {magic klayout}}
        contact {what "the only contact of a node removed" caught {lvs}}
        swap    {what "two inputs of an asymmetric cell swapped" caught {lvs function}}
        cut     {what "an inner node cut" caught {lvs function}}
        lef     {what "a LEF pin moved off its shape" caught {lefcheck}}
        lib     {what "a Liberty delay halved" caught {resim}}
    } "the request's five CI damage kinds (swap and cut are its third: 'two inputs swapped or an inner node cut')"
}
