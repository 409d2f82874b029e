Waveforms (ngspice wrdata form) for the bias_dc gate's cases (tests/gates.tcl), judged by
`tclsh scripts/igdar.tcl judge-sim tt_025C_3v30 igdar__ndrbias_1 FILE` (the sim's own bias
verdict): the bias output NB and the two ammeters' currents, input PMOS 16 uA.

| file | NB V | unit NMOS / input PMOS | verdict |
|---|---|---|---|
| inside_low | 0.81 | 0.91 | PASS |
| inside_high | 2.19 | 1.09 | PASS |
| ratio_low_past | 1.40 | 0.89 | FAIL |
| ratio_high_past | 1.40 | 1.11 | FAIL |
| nb_low_past | 0.79 | 1.00 | FAIL |
| nb_high_past | 2.21 | 1.00 | FAIL |

Limits: the ratio 1 +/- 0.10, NB between 0.8 and 2.2 V.
