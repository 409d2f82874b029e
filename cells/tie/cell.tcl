# Tie cells: a cross-coupled PMOS/NMOS pair, so no gate sits on a rail.
cell igdar__tiehi_1 -kind tie -hvl conb_1 -func {HI {1}} -desc "tie-high: HI = VPWR through a PMOS"
cell igdar__tielo_1 -kind tie -hvl conb_1 -func {LO {0}} -desc "tie-low: LO = VGND through an NMOS"
