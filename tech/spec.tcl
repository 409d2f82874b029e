# Igdar specification: every number and list the specification fixes (the Igdar
# specification, whose sections are numbered 1-12), and the project's
# own decisions that serve it, once. Each entry names the section of the
# specification it comes from (-sec N, or a list of sections); a project decision
# names the section it serves and says so in its comment. Read by the Makefile
# (build/spec.mk, written by `tclsh scripts/igdar.tcl spec-mk`), the steps and
# checks (through scripts/lib.tcl), the report writers and tests/run.tcl, whose
# UNMET list compares what a run built and measured with these values and cites
# each entry's section. Read a value with [igdar::spec NAME], its citation with
# [igdar::spec_cite NAME]; both stop with an error on an unknown name, like
# [igdar::rule NAME].
namespace eval igdar {
    variable S
    variable SEC
    # sourced anew (a script that sources lib.tcl twice): the table starts empty,
    # so only a name given twice in this file is an error
    array unset S
    array set S {}
    array unset SEC
    array set SEC {}
    # sdef NAME -sec SECTIONS VALUE COMMENT -- a value (a number, a list or a
    # dict), once, with the sections of the specification (1-12) it comes from
    proc sdef {name args} {
        variable S
        variable SEC
        if {[info exists S($name)]} { error "igdar spec: '$name' defined twice" }
        if {[llength $args] != 4 || [lindex $args 0] ne "-sec"} {
            error "igdar spec: '$name' names no section of the specification (sdef NAME -sec N VALUE COMMENT)"
        }
        lassign $args - secs value comment
        if {![llength $secs]} { error "igdar spec: '$name' names no section of the specification" }
        foreach n $secs {
            if {![string is integer -strict $n] || $n < 1 || $n > 12} {
                error "igdar spec: '$name' names section '$n'; the specification has sections 1-12"
            }
        }
        set S($name) $value
        set SEC($name) $secs
    }
    proc spec {name} {
        variable S
        if {![info exists S($name)]} { error "igdar spec has no entry '$name'" }
        return $S($name)
    }
    # "the specification, section N" (sections N, M) of an entry
    proc spec_cite {name} {
        variable SEC
        if {![info exists SEC($name)]} { error "igdar spec has no entry '$name'" }
        set n $SEC($name)
        return "the specification, section[expr {[llength $n] > 1 ? "s" : ""}] [join $n {, }]"
    }
}

namespace eval igdar {
    # ---- supplies -----------------------------------------------------------
    sdef supplies -sec {5 6} {3v3 {nom 3.30 tol 0.10} 5v0 {nom 5.00 tol 0.10}} \
        "3.3 V +/- 10 % (sections 1 and 6) and 5.0 V +/- 10 % (5 V operation, section 5)"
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
    sdef vdds -sec {5 6} [spec_vdds [spec supplies]] \
        "each supply's low, nominal and high VDD (nominal -/+ its tolerance)"
    # ---- corners ------------------------------------------------------------
    # A corner is named as the kit names its own: process, temperature, VDD
    # (ss_100C_2v97 = ss models, 100 C, 2.97 V). The typical corner sits at the
    # nominal VDD, the slow one at the low and the fast one at the high VDD of
    # the specification's supply (the kit's own libraries put them at 3.00 / 3.60 V
    # for 3.3 V; ours follow the specification: 2.97 / 3.63 V).
    sdef corner_kinds -sec 9 {tt {temp 25 at 1} ss {temp 100 at 0} ff {temp -40 at 2}} \
        "per model corner: its temperature (C) and which VDD of the supply (0 low, 1 nominal, 2 high); a typical and a slow corner for the function sims, the fast one for the Liberty (project decision: the kit's temperatures)"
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
    sdef libcorners -sec 9 [spec_corners] \
        "Liberty corners: the typical, slow and fast corner of each supply (tt_025C_3v30 ss_100C_2v97 ff_n40C_3v63, tt_025C_5v00 ss_100C_4v50 ff_n40C_5v50)"
    sdef simcorners -sec 9 [lmap {k c} [spec libcorners] {expr {[dict get $c lib] in {tt ss} ? $k : [continue]}}] \
        "function sims of the extracted cells against the Verilog model: a typical and a slow corner of each supply"
    # ---- Monte Carlo ----------------------------------------------------------
    sdef mc_rule -sec 6 "every sample holds and switches" \
        "the extracted C4 and the full datapath hold and switch state correctly in every sample"
    sdef mc_vdd -sec {5 6} [spec vdds] \
        "supplies the Monte Carlo runs at (low, nominal, high): 3.3 V +/- 10 %; a value off the supply's bounds is an UNMET row"
    sdef mc_process -sec 6 {mc} \
        "the kit's process section (mismatch switched on), run at the low, nominal and high supply"
    sdef mc_mismatch -sec 6 {ss_mm ff_mm sf_mm fs_mm} \
        "the kit's mismatch sections at the skewed corners, run at the low and high supply"
    sdef mc_full_n -sec 6 1000   "Monte Carlo samples per condition in the full run (make mc)"
    sdef mc_ci_n -sec {6 9}   20     "Monte Carlo samples per claimed condition in make test"
    sdef dp_mc_n -sec 6   120    "datapath Monte Carlo samples per supply in the full run (make datapath-mc)"
    sdef dp_mc_ci_n -sec {6 9} 1     "datapath Monte Carlo samples per claimed supply in make test"
    # ---- checks -----------------------------------------------------------------
    sdef resim_tol -sec 9 0.10   "one arc a cell re-simulates lies within 10 % of its Liberty table"
    sdef ci_limit_min -sec 9 60  "the full CI check ends within 60 minutes"
    sdef ci_limit_cores -sec 9 2 "... on a machine of 2 cores"
    # ---- cells --------------------------------------------------------------------
    # every cell the specification names, with the registry name it is built as and
    # the release it belongs to (2: the later release of section 5, not built yet)
    sdef cells -sec {3 5} {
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
    } "the cells of section 3 and the later release's cells of section 5"
    sdef systems -sec {4 5} {
        datapath {what "8-bit dual-rail register with completion detection" release 1 results datapath-*}
        pipeline {what "single-phase clocked pipeline of alternating PET and NET NMAJ3 gates with latches, the paper's four-gate experiment, highest clock in every Monte Carlo sample" release 2 results pipeline-*}
    } "the systems beyond single cells (section 4: the datapath; section 5: the single-phase pipeline); results: the result files that show one built"
    sdef datapath_builds -sec 4 {
        col_n {what "full-custom column, MOS-NDR C-elements"}
        col_t {what "full-custom column, tree-and-latch C-elements"}
        pnr_n {what "Yosys + OpenROAD, MOS-NDR C-elements"}
        pnr_t {what "Yosys + OpenROAD, tree-and-latch C-elements"}
    } "the four datapath builds: drawn full custom and placed and routed, each with the NDR and the tree-and-latch C-element"
    sdef datapath_figures -sec 4 {area set_ns energy_pj} \
        "reported for every datapath build: area, completion delay, energy per handshake"
    sdef datapath_mc_builds -sec 6 {col_n} \
        "datapath builds whose Monte Carlo is asked for (the MOS-NDR one: section 6)"
    # ---- planted faults and damage ---------------------------------------------------
    sdef faults -sec 7 {
        gatecut   {cell igdar__ndrc4_1   caught {lvs function} what "C4 with the gate of the NDR device's inner NMOS cut from its inverter"}
        drswap    {cell igdar__drlatch_1 caught {function}     what "dual-rail latch with data and enable swapped"}
        halfwidth {cell igdar__ndrc4_1   caught {montecarlo}   what "C4 with that inner NMOS at half width"}
    } "the three planted faults and the checks that must catch them"
    sdef damage_kinds -sec 9 {
        spacing {what "a spacing cut below the rule" caught {magic klayout}}
        contact {what "the only contact of a node removed" caught {lvs}}
        swap    {what "two inputs of an asymmetric cell swapped" caught {lvs function}}
        cut     {what "an inner node cut" caught {lvs function}}
        lef     {what "a LEF pin moved off its shape" caught {lefcheck}}
        lib     {what "a Liberty delay halved" caught {resim}}
    } "the five CI damage kinds (swap and cut are the third: 'two inputs of an asymmetric cell swapped or an inner node cut')"
}

# ============================================================ timing, limits and corners of the block flows
# Every value below is what the block flows (flow/, mk/block.mk, the design
# config.mk files, the SDC files, the Liberty) must use; flow/spec_compare.tcl
# reads each of those files and fails on any difference (gate spec_compare).
namespace eval igdar {
    # ---- the clock each block is timed against --------------------------------
    sdef sta_margin -sec 9 0.25 \
        "project decision: a block's STA clock is its measured completion delay plus 25 % (STA's NLDM tables and OpenRCX against ngspice on a Magic extraction; the slow Liberty is re-characterised as its corner moves)"
    sdef dp_completion_ns -sec 4 {igdar_dp_n 9.02 igdar_dp_t 3.55} \
        "the datapath's measured completion delay: the longest of its set, reset and en delays, P&R build, slow corner (ss_100C_2v97), ngspice on the extracted netlist (reports/datapath.md: pnr_n set 9.02 ns, pnr_t en 3.55 ns); flow/spec_compare.tcl compares it with the report"
    sdef sta_clock_ns -sec 9 {igdar_block 11.3 igdar_dp_n 11.3 igdar_dp_t 4.5} \
        "period of the clock each block's STA judges setup slack against (ns): dp_completion_ns x (1 + sta_margin), rounded up to 0.1 ns (N: 9.02 x 1.25 = 11.275 -> 11.3; T: 3.55 x 1.25 = 4.4375 -> 4.5); the test block takes the N datapath's, its longest paths being the same MOS-NDR C-element and restoring inverter followed by a few gates. flow/spec_compare.tcl recomputes it"
    # ---- the designs of the block flow and their constraints -------------------
    sdef flow_designs -sec {4 9} {
        igdar_block {config tests/cases/block/config.mk sdc tests/cases/block/igdar_block.sdc}
        igdar_dp_n  {config datapath/config_n.mk sdc datapath/igdar_dp_n.sdc}
        igdar_dp_t  {config datapath/config_t.mk sdc datapath/igdar_dp_t.sdc}
    } "every design mk/*.mk runs through the block flow (BLOCK_DESIGN), with its config.mk and SDC (the specification, section 9: OpenROAD places and routes a block that uses every cell; section 4: the datapath)"
    # SDC contents: clocks (period: a block's sta_clock_ns, else the value here;
    # source: ports or {} for a virtual clock), input/output delays per clock and
    # target, input transitions and loads per target, timing exceptions as written,
    # derates (none). A target is the SDC's own query: all_inputs, all_outputs,
    # ports:NAME,NAME.
    # both datapath flavours' SDC say the same (only their periods differ, from
    # sta_clock_ns)
    set dp_sdc {
        clocks {en {source ports:en} vclk {source {}}}
        input_delay {{vclk ports:dt[*],df[*]} 0}
        output_delay {{vclk all_outputs} 0}
        input_transition {all_inputs 0.2}
        load {all_outputs 0.010}
        exceptions {{set_false_path -from ports:dt[*],df[*]}}
        derate none
    }
    sdef sdc -sec 9 [dict create {*}{
        tests/cases/block/igdar_block.sdc {
            clocks {vclk {source {}}}
            input_delay {{vclk all_inputs} 0}
            output_delay {{vclk all_outputs} 0}
            input_transition {all_inputs 0.2}
            load {all_outputs 0.010}
            exceptions {}
            derate none
        }
        tests/cases/sta_latch.sdc {
            clocks {en {source ports:en period 20}}
            input_delay {{en ports:dt,df} 1}
            output_delay {{en all_outputs} 0}
            input_transition {all_inputs 0.2}
            load {all_outputs 0.010}
            exceptions {}
            derate none
        }
        scripts/sta_check.tcl {
            clocks {vclk {source {} period 20}}
            input_delay {{vclk all_inputs} 0}
            output_delay {{vclk all_outputs} 0}
            input_transition {all_inputs 0.2}
            load {all_outputs 0.010}
            exceptions {}
            derate none
        }
    } datapath/igdar_dp_n.sdc $dp_sdc datapath/igdar_dp_t.sdc $dp_sdc] "project decision: input ramps 0.2 ns and 10 fF on every output as the datapath bench drives and loads done (README, the datapath); ports timed from t = 0 of their clock; the latch case's 1 ns input delay places its data inside the transparent phase; scripts/sta_check.tcl's own constraints time the Liberty chains"
    unset dp_sdc
    sdef sta_derate -sec 9 none \
        "project decision: no timing derate in any SDC or STA script (flow/sta.tcl, flow/pnr.tcl, scripts/sta_check.tcl); the corners carry the spread"
    sdef lib_slew_derate -sec 9 1.0 \
        "Liberty slew_derate_from_library: transitions are tabled as measured between the slew thresholds (char/liberty.tcl)"
    # ---- limits -----------------------------------------------------------------
    sdef lib_max_transition_ns -sec 9 2.5 \
        "Liberty default_max_transition of every library: the largest input slew its tables hold (project decision: no claim beyond the table)"
    sdef lib_max_capacitance_pf -sec 9 {logic 0.050 ndr 0.020} \
        "Liberty max_capacitance of every output pin: the largest load its tables hold; ndr: the MOS-NDR cells (-seq ndr), whose tables stop at 20 fF (project decision, README: their valley-current reset)"
    sdef flow_utilisation -sec 4 {
        igdar_block {core_utilization 40 place_density 0.60}
        igdar_dp_n  {core_utilization 50 place_density 0.65}
        igdar_dp_t  {core_utilization 35 place_density 0.65}
    } "project decision: core utilisation (%) and global-placement density per design; T at 35 % so the 15.4 um tree C4 fits between taps"
    sdef tap_span_um -sec 2 {span 28.08 distance 15.0} \
        "the block flow's tap limits: no row stretch without a tap longer than span (tap pitch 30 um less the 1.92 um TAP), OpenROAD's tapcell -distance 15 um; from the kit's latch-up rules LU.2/LU.3, 15 um from any diffusion to a tap (project decision: tech/rules.tcl lu_dist)"
    sdef routing_layers -sec 9 {min met1 max met4 io_h met3 io_v met2} \
        "project decision: signal routing on met1-met4 (met5 left free), IO pins on met3 (horizontal) and met2 (vertical), the kit's preferred directions"
    # ---- RC corners ---------------------------------------------------------------
    sdef rc_rules -sec 9 {
        min libs.tech/openlane/rules.openrcx.sky130A.min.calibre
        nom libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
        max libs.tech/openlane/rules.openrcx.sky130A.max.calibre
    } "OpenRCX rules of each RC corner: the kit's calibre-derived files under sky130A (project decision: the kit's own, one SPEF per corner)"
    sdef rc_pairs -sec 9 {tt nom ss max ff min} \
        "the RC corner each Liberty corner (by its process: lib of libcorners, the block's supply 3v3) is timed with: slow devices with maximum wiring RC, typical with nominal, fast with minimum (project decision)"
}
