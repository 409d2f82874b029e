# igdar__ndrct2_1: tracking MOS-NDR inverted C-element, 2 inputs (see ndrct.tcl).
# Inputs and replica 0.42/1.0; MNDR 2 x 0.42/0.5; limiter 3 x 0.42/0.5 from a
# 2-unit diode (Ip ~ 1.5 I1); MNINV 0.42/0.5, MPINV 1.2/0.5.
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrct.tcl]
    ndrct igdar__ndrct2_1 {A B} 1.0 0.5 0.5 0.5 1.2 3
}
