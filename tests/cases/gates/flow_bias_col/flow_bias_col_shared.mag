magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 0 0 6000 1628
use igdar__ndrbias_1  b0
timestamp 0
transform 1 0 3000 0 1 0
box 0 -48 1152 862
use igdar__ndrcb4_1  u0
timestamp 0
transform 1 0 384 0 1 0
box 0 -48 2208 862
use igdar__ndrcb4_1  u1
timestamp 0
transform 1 0 384 0 -1 1628
box 0 -48 2208 862
<< properties >>
string FIXED_BBOX 0 0 6000 1628
<< end >>
