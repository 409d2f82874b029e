Waveforms (ngspice wrdata form) for the tie_level gate's cases (tests/gates.tcl), judged by
`tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 CELL FILE` (the sim's own tie verdict):
the tie output 4.8 % (`*_inside`, must PASS) or 5.2 % (`*_past`, must FAIL) of the 3.3 V
supply from its rail, the limit being 5 %.
