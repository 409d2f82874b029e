cell igdar__or2_1 -kind logic -hvl or2_1 -func {X {A|B}} -desc "2-input OR: X = A | B (NOR2 + inverter)"
