cell igdar__nor2_1 -kind logic -hvl nor2_1 -desc "2-input NOR: Y = !(A | B)"
