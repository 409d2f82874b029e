# Decoupling: long-gate NMOS (gate VPWR) and PMOS (gate VGND) capacitors.
cell igdar__decap_4 -kind decap -hvl decap_4 -desc "decap, 4 sites"
cell igdar__decap_8 -kind decap -hvl decap_8 -desc "decap, 8 sites"
