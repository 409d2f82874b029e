# igdar__ndrbias_1: bias of the row-biased MOS-NDR C-elements (see ndrbias.tcl).
# MPREF 4 x 0.42/2.0 (input replicas, gate VGND); MNB diode 4 x 0.84/1.0.
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrbias.tcl]
    ndrbias igdar__ndrbias_1 2.0 0.84 1.0
}
