AC results (ngspice wrdata form) for the decap_c gate's cases (tests/gates.tcl), judged by
`tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__decap_4 FILE` (the sim's own decap
verdict): the imaginary part of the 1 MHz current of the decap's 1 V AC supply, C * 2 pi f,
for 1.05 fF (`inside`, must PASS) and 0.95 fF (`past`, must FAIL); the limit is above 1 fF.
