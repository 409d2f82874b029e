# MOS-NDR inverted C-elements: Y = 0 when all inputs are 1, 1 when all are 0, else hold.
# Reduced swing: Y holds low at up to ~0.7 V with N-1 inputs on and high at ~2.3 V
# with one input on (tt), so the stated level tolerance is 35 % of VDD; the sim
# also checks that an igdar__inv_1 behind Y restores full rail (10 %).
# -claim: the Monte Carlo conditions (char/mc.tcl, reports/mc.md) at which the cell
# switches and holds in every sample; `make test` checks them (mk/mc.mk), the rest are
# reported as FAIL-known.  From the full run (make mc) at the spec's supplies (2.97 /
# 3.30 / 3.63 V): C4 (MNDR L 1.13, re-centred at mc 3.0 V before the supplies became the
# specification's) passes 1000 of 1000 at tt process 2.97/3.30/3.63 V (worst 3.7 sigma,
# g_set at 2.97 V and g_lo at 3.63 V); it fails to set in 67 of 1000 at sf 2.97 V and to
# hold low in 2 and 5 of 1000 at ff and fs 3.63 V; C6's window (1/11 of Ip) is narrower
# than its spread at both supply extremes.
# -supply 3v3 (C4, C6): at 5 V the fixed-size peak has moved out of the window (the
# extracted C4 and C6 lose the held-low state at tt 5.0 V and ss 4.5 V, make sim), so
# they are made for 2.97-3.63 V only and are not in the 5 V Liberty.
# The C2 claims every condition (0 of 1000 in each of the 22, 4.50-5.50 V included;
# worst 5.6 sigma, g_set at mc 2.97 V).
cell igdar__ndrc2_1 -kind logic -seq ndr -tol 0.35 -period 40 -claim all -desc "MOS-NDR inverted C-element, 2 inputs"
cell igdar__ndrc4_1 -kind logic -seq ndr -tol 0.35 -period 40 -supply 3v3 -claim {mc_2v97 mc_3v30 mc_3v63 ss_mm_2v97 ss_mm_3v63 ff_mm_2v97 sf_mm_3v63 fs_mm_2v97} -desc "MOS-NDR inverted C-element, 4 inputs"
cell igdar__ndrc6_1 -kind logic -seq ndr -tol 0.35 -period 40 -supply 3v3 -claim {mc_3v30 ss_mm_3v63 ff_mm_2v97 sf_mm_3v63 fs_mm_2v97} -desc "MOS-NDR inverted C-element, 6 inputs"
# Tracking variants (ndrct.tcl): the limiter in series with MNDR carries a mirrored
# copy of an input replica's current, so the peak follows the inputs; the price is
# a higher held-low level (its rising branch is the limiter's knee): up to ~40 %
# of VDD with N-1 inputs on at ss 3.0 V, hence a stated 45 % level limit, with the
# same check that an igdar__inv_1 behind Y restores full rail (10 %).
# -supply 3v3: at 5 V the tracking C2 cannot set at fs 5.0 / 5.5 V and ff 5.5 V (gap set
# margin -0.1 .. -4.1 %, reports/ndr_5v0.md), though tt 5.0 V and ss 4.5 V pass.
cell igdar__ndrct2_1 -kind logic -seq ndr -tol 0.45 -period 40 -supply 3v3 -claim all -desc "Tracking MOS-NDR inverted C-element, 2 inputs"
