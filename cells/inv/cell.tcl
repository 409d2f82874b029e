# Inverters. Sizes: NMOS/PMOS per finger; x2 and x4 add fingers.
cell igdar__inv_1 -kind logic -hvl inv_1 -func {Y {!A}} -desc "inverter, 1x: Y = !A"
cell igdar__inv_2 -kind logic -hvl inv_2 -func {Y {!A}} -desc "inverter, 2x: Y = !A"
cell igdar__inv_4 -kind logic -hvl inv_4 -func {Y {!A}} -desc "inverter, 4x: Y = !A"
