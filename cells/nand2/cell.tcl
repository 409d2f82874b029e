cell igdar__nand2_1 -kind logic -hvl nand2_1 -desc "2-input NAND: Y = !(A & B)"
