magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< metal1 >>
rect 6 200 914 228
use nfet_finger nfet_finger_0
timestamp 1798146000
transform 1 0 0 0 1 0
box 0 -26 920 290
<< end >>
