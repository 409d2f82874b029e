# igdar__ndrc4_1: MOS-NDR inverted C-element, 4 inputs (see ndrc.tcl).
# Inputs 0.42/1.0; inner NMOS (MNDR) 2 x 0.42/1.13, one finger = the half-width fault.
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrc.tcl]
    ndrc igdar__ndrc4_1 18 {A B C D} 1.0 0.42 1.13 0.42 2 0.5
}
