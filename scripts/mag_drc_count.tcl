# Magic: full-style DRC of the loaded top cell; prints the error count and the
# first rules as "IGDAR-DRC <n>" / "IGDAR-DRC-WHY ...". Sourced by the cell DRC
# (scripts/mag_place_drc.tcl) and the block DRC (flow/mag_drc.tcl).
proc igdar_drc_count {} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    set why {}
    foreach {w b} [drc listall why] { lappend why "$w x[llength $b]" }
    puts "IGDAR-DRC $n"
    puts "IGDAR-DRC-WHY [join [lrange $why 0 4] {; }]"
}
