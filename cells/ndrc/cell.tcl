# MOS-NDR inverted C-elements: Y = 0 when all inputs are 1, 1 when all are 0, else hold.
# Reduced swing: Y holds low at up to ~0.7 V with N-1 inputs on and high at ~2.3 V
# with one input on (tt), so the stated level tolerance is 35 % of VDD; the sim
# also checks that an igdar__inv_1 behind Y restores full rail (10 %).
# -claim: the Monte Carlo conditions (char/mc.tcl, reports/mc.md) at which the cell
# switches and holds in every sample; `make test` checks them (mk/mc.mk), the rest are
# reported as FAIL-known.  From the full run (make mc): C4 (MNDR L 1.13, re-centred for
# the mission's tt 3.0 V) passes 1000 of 1000 at tt process 3.0/3.3/3.6 V; it fails to set
# in 2.2 % at sf 3.0 V and to hold low in 1 of 1000 at ff and fs 3.6 V; C6's window
# (1/11 of Ip) is narrower than its spread at both supply extremes.
# -supply 3v3 (C4, C6): at 5 V the fixed-size peak has moved out of the window (the
# extracted C4 and C6 lose the held-low state at tt 5.0 V and ss 4.5 V, make sim), so
# they are made for 3.0-3.6 V only and are not in the 5 V Liberty.
# The C2 claims every condition the full run has measured (0 of 1000 in each); the
# skewed-corner mismatch at 4.5/5.5 V has not been run (an UNMET row until it is).
cell igdar__ndrc2_1 -kind logic -seq ndr -tol 0.35 -period 40 -claim {mc_2v97 mc_3v30 mc_3v63 ss_mm_2v97 ss_mm_3v63 ff_mm_2v97 ff_mm_3v63 sf_mm_2v97 sf_mm_3v63 fs_mm_2v97 fs_mm_3v63 mc_4v50 mc_5v00 mc_5v50} -desc "MOS-NDR inverted C-element, 2 inputs"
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
