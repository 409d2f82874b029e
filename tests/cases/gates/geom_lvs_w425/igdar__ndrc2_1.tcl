# Gate case (tests/gates.tcl, lvs w425): igdar__ndrc2_1 with its inner NMOS (MNDR,
# schematic W 0.42) drawn one grid step wider, W 0.425: 1.2 % off, past the kit's
# netgen tolerance of 1 % on W, so LVS must report property errors.
# igdar__ndrc2_1: MOS-NDR inverted C-element, 2 inputs (see ndrc.tcl).
# Inputs 0.42/1.0; inner NMOS (MNDR) one finger 0.42/1.25 (same W/L as 0.84/2.5).
namespace eval igdar::lay {
    source [file join [file dirname [info script]] ndrc.tcl]
    ndrc igdar__ndrc2_1 13 {A B} 1.0 0.42 1.25 0.425 1 0.5
}
