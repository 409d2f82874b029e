# igdar__ndrcb6_1: row-biased MOS-NDR inverted C-element, 6 inputs (see ndrcb.tcl).
# Inputs 0.42/2.0; inverter 0.42/0.5; MNVAL 0.42/3.0; MNDR 2 x 0.42/0.5 (one at
# each end of the limiter); MNLIM 6 x 0.84/1.0 (gate NB from igdar__ndrbias_1).
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrcb.tcl]
    ndrcb igdar__ndrcb6_1 {A B C D E F} 2.0 0.5 3.0 0.5 2 1.0 0.84 6
}
