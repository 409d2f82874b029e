# igdar__ndrc6_1: MOS-NDR inverted C-element, 6 inputs (see ndrc.tcl).
# Inputs 0.42/1.0; inner NMOS (MNDR) 2 x 0.42/0.65, one finger = the half-width fault.
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrc.tcl]
    ndrc igdar__ndrc6_1 23 {A B C D E F} 1.0 0.42 0.65 0.42 2 0.5
}
