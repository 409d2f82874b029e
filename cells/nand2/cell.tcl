cell igdar__nand2_1 -kind logic -hvl nand2_1 -func {Y {!(A&B)}} -desc "2-input NAND: Y = !(A & B)"
