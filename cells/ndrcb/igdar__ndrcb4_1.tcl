# igdar__ndrcb4_1: row-biased MOS-NDR inverted C-element, 4 inputs (see ndrcb.tcl).
# Inputs 0.42/2.0; inverter 0.42/0.5; MNVAL 0.42/3.0; MNDR one finger 0.42/0.5;
# MNLIM 4 x 0.84/1.0 (gate NB from igdar__ndrbias_1).
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrcb.tcl]
    ndrcb igdar__ndrcb4_1 {A B C D} 2.0 0.5 3.0 0.5 1 1.0 0.84 4
}
