magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< via1 >>
rect 6 6 58 58
<< metal1 >>
rect 6 0 58 6
rect 6 58 58 64
<< metal2 >>
rect 0 6 6 58
rect 58 6 64 58
<< end >>
