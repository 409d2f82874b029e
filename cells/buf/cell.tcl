cell igdar__buf_2 -kind logic -hvl buf_2 -func {X {A}} -desc "buffer, 2x: X = A"
cell igdar__buf_4 -kind logic -hvl buf_4 -func {X {A}} -desc "buffer, 4x: X = A"
