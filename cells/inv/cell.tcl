# Inverters. Sizes: NMOS/PMOS per finger; x2 and x4 add fingers.
cell igdar__inv_1 -kind logic -hvl inv_1 -desc "inverter, 1x: Y = !A"
cell igdar__inv_2 -kind logic -hvl inv_2 -desc "inverter, 2x: Y = !A"
cell igdar__inv_4 -kind logic -hvl inv_4 -desc "inverter, 4x: Y = !A"
