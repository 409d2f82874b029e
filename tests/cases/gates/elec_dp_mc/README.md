Made-up rows (datapath/dp.tcl's chunk*.rows form) for the datapath_mc gate's cases
(tests/gates.tcl), judged by `tclsh datapath/dp.tcl mccheck DIR col_n 1 -print`: one sample
at each supply the MOS-NDR cells claim (2.97, 3.30, 3.63 V; `dp.tcl claims`), none failing
(`none_failing`, must PASS) or the 3.3 V one failing one check (`one_failing`, must FAIL).
A change to the claimed supplies needs rows at the new ones.
