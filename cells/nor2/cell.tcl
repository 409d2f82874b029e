cell igdar__nor2_1 -kind logic -hvl nor2_1 -func {Y {!(A|B)}} -desc "2-input NOR: Y = !(A | B)"
