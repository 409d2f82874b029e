# MOS-NDR inverted C-elements: Y = 0 when all inputs are 1, 1 when all are 0, else hold.
# Reduced swing: Y holds low at up to ~0.7 V with N-1 inputs on and high at ~2.3 V
# with one input on (tt), so the stated level tolerance is 35 % of VDD; the sim
# also checks that an igdar__inv_1 behind Y restores full rail (10 %).
cell igdar__ndrc2_1 -kind logic -seq ndr -tol 0.35 -period 40 -desc "MOS-NDR inverted C-element, 2 inputs"
cell igdar__ndrc4_1 -kind logic -seq ndr -tol 0.35 -period 40 -desc "MOS-NDR inverted C-element, 4 inputs"
cell igdar__ndrc6_1 -kind logic -seq ndr -tol 0.35 -period 40 -desc "MOS-NDR inverted C-element, 6 inputs"
