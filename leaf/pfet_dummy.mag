magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< metal1 >>
rect 6 200 914 236
use pfet_finger pfet_finger_0
timestamp 1798146000
transform 1 0 0 0 1 0
box -40 -62 960 334
<< end >>
