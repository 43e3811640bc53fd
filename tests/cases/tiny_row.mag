magic
tech sky130A
magscale 1 2
timestamp 1798146000
use nfet_dummy  left
timestamp 1798146000
transform 1 0 0 0 1 0
box 0 -26 920 290
use nfet_finger  middle
timestamp 1798146000
transform 1 0 1000 0 1 0
box 0 -26 920 290
use nfet_dummy  right
timestamp 1798146000
transform 1 0 2000 0 1 0
box 0 -26 920 290
<< end >>
