magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< metal1 >>
rect -300 0 0 100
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
use guard_ptap  ptap_bottom
array 0 34 100 0 0 0
timestamp 1798146000
transform 1 0 -300 0 1 -300
box 0 0 100 100
use guard_ptap  ptap_top
array 0 34 100 0 0 0
timestamp 1798146000
transform 1 0 -300 0 1 500
box 0 0 100 100
use guard_ptap  ptap_left
array 0 0 0 0 6 100
timestamp 1798146000
transform 1 0 -300 0 1 -200
box 0 0 100 100
use guard_ptap  ptap_right
array 0 0 0 0 6 100
timestamp 1798146000
transform 1 0 3100 0 1 -200
box 0 0 100 100
use guard_ntap  ntap_bottom
array 0 40 100 0 0 0
timestamp 1798146000
transform 1 0 -600 0 1 -600
box -36 -36 136 136
use guard_ntap  ntap_top
array 0 40 100 0 0 0
timestamp 1798146000
transform 1 0 -600 0 1 800
box -36 -36 136 136
use guard_ntap  ntap_left
array 0 0 0 0 12 100
timestamp 1798146000
transform 1 0 -600 0 1 -500
box -36 -36 136 136
use guard_ntap  ntap_right
array 0 0 0 0 12 100
timestamp 1798146000
transform 1 0 3400 0 1 -500
box -36 -36 136 136
<< labels >>
rlabel metal1 -300 0 -200 100 0 VSS
port 1 nsew
<< end >>
