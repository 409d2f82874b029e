# igdar__cstk4_1: stacked static C-element, 4 inputs (see cstk.tcl).
# Stacks 0.84 (N) / 1.2 (P) x 0.5; keeper 0.42/3.0; output inverter 0.84/1.2.
namespace eval igdar::lay {
    source [file join [file dirname [info script]] cstk.tcl]
    cstk igdar__cstk4_1 17 {A B C D} 0.84 1.2 3.0
}
