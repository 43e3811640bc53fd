magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< metal4 >>
rect 1120 900 2144 1100
use mim_unit mim_unit_0
timestamp 1798146000
transform 1 0 0 0 1 0
box -40 -120 2260 2120
<< end >>
