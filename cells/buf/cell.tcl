cell igdar__buf_2 -kind logic -hvl buf_2 -desc "buffer, 2x: X = A"
cell igdar__buf_4 -kind logic -hvl buf_4 -desc "buffer, 4x: X = A"
