# Row-biased MOS-NDR inverted C-elements (tracking variant): Y = 0 when all inputs
# are 1, 1 when all are 0, else hold.  The NDR load is the inner NMOS switch MNDR
# (gate NDRG, driven from Y by the inverter MPINV/MNINV) in series with a limiter
# MNLIM of unit NMOS (0.84/1.0) whose gate NB comes from one igdar__ndrbias_1 per
# row: there, four copies of an input PMOS feed a diode of four such units, so the
# peak current is a copy of the input current (Ip ~ 0.84-0.91 x N_lim x I1 over
# 5 corners x 2.97/3.30/3.63 V, reports/ndr.md).  The valley current comes from the
# diode-connected MNVAL.  Monte Carlo (make mc, 1000 samples per condition, at the
# spec's 2.97/3.30/3.63 V and 4.50/5.00/5.50 V): the C4 claims every condition but
# mc_5v50 (2.97-3.63 V worst 4.7 sigma, g_set at mc 2.97 V; the corner mismatch at
# 4.50/5.50 V 0 of 1000 each, worst 3.2 sigma, g_lo at ff 5.50 V); at mc 5.50 V 1 of
# 1000 loses its held-low state (g_lo -0.3 %: at 5 V Ip/I1 drops to 3.08-3.43, toward
# the hold-low edge of the window 3-4).  The C6 claims every condition but fs_mm_2v97,
# where 1 of 1000 samples loses its held-low state (g_lo -0.3 %; its window is
# +/- 1/11 of Ip and its margins sit 3.6-3.7 sigma from 0 at mc 2.97 V and fs 2.97 V,
# so no re-centring gains: g_lo there and g_set at mc 2.97 V pull opposite ways); at
# 4.50-5.50 V 0 of 1000 in all 11 conditions (g_lo min +1.1 %).
# -tol5: at 5 V the held-high level with one input on sits at ~0.62-0.64 VDD (tt 5.0 V
# and ff 5.5 V, the inverter behind Y still at its rail), so the stated swing there is
# 40 % of VDD; at 2.97-3.63 V it stays 35 %.
cell igdar__ndrbias_1 -kind bias -mirror {0.42 2.0 0.84 1.0} -desc "Bias for the row-biased MOS-NDR C-elements: NB = diode voltage of 4 input-PMOS replicas' current"
cell igdar__ndrcb4_1 -kind logic -seq ndr -tol 0.35 -tol5 0.40 -period 40 -claim {mc_2v97 mc_3v30 mc_3v63 ss_mm_2v97 ss_mm_3v63 ff_mm_2v97 ff_mm_3v63 sf_mm_2v97 sf_mm_3v63 fs_mm_2v97 fs_mm_3v63 mc_4v50 mc_5v00 ss_mm_4v50 ss_mm_5v50 ff_mm_4v50 ff_mm_5v50 sf_mm_4v50 sf_mm_5v50 fs_mm_4v50 fs_mm_5v50} -bias {NB igdar__ndrbias_1 NB} -desc "Row-biased (tracking) MOS-NDR inverted C-element, 4 inputs"
cell igdar__ndrcb6_1 -kind logic -seq ndr -tol 0.35 -tol5 0.40 -period 40 -claim {mc_2v97 mc_3v30 mc_3v63 ss_mm_2v97 ss_mm_3v63 ff_mm_2v97 ff_mm_3v63 sf_mm_2v97 sf_mm_3v63 fs_mm_3v63 mc_4v50 mc_5v00 mc_5v50 ss_mm_4v50 ss_mm_5v50 ff_mm_4v50 ff_mm_5v50 sf_mm_4v50 sf_mm_5v50 fs_mm_4v50 fs_mm_5v50} -bias {NB igdar__ndrbias_1 NB} -desc "Row-biased (tracking) MOS-NDR inverted C-element, 6 inputs"
