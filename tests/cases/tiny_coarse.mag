magic
tech sky130A
timestamp 1798146000
<< metal1 >>
rect -150 0 0 50
use nfet_dummy  left
timestamp 1798146000
transform 1 0 0 0 1 0
box 0 -13 460 145
use nfet_finger  middle
timestamp 1798146000
transform 1 0 500 0 1 0
box 0 -13 460 145
use nfet_dummy  right
timestamp 1798146000
transform 1 0 1000 0 1 0
box 0 -13 460 145
use guard_ptap  ptap_bottom
array 0 34 50 0 0 0
timestamp 1798146000
transform 1 0 -150 0 1 -150
box 0 0 50 50
use guard_ptap  ptap_top
array 0 34 50 0 0 0
timestamp 1798146000
transform 1 0 -150 0 1 250
box 0 0 50 50
use guard_ptap  ptap_left
array 0 0 0 0 6 50
timestamp 1798146000
transform 1 0 -150 0 1 -100
box 0 0 50 50
use guard_ptap  ptap_right
array 0 0 0 0 6 50
timestamp 1798146000
transform 1 0 1550 0 1 -100
box 0 0 50 50
use guard_ntap  ntap_bottom
array 0 40 50 0 0 0
timestamp 1798146000
transform 1 0 -300 0 1 -300
box -18 -18 68 68
use guard_ntap  ntap_top
array 0 40 50 0 0 0
timestamp 1798146000
transform 1 0 -300 0 1 400
box -18 -18 68 68
use guard_ntap  ntap_left
array 0 0 0 0 12 50
timestamp 1798146000
transform 1 0 -300 0 1 -250
box -18 -18 68 68
use guard_ntap  ntap_right
array 0 0 0 0 12 50
timestamp 1798146000
transform 1 0 1700 0 1 -250
box -18 -18 68 68
<< labels >>
rlabel metal1 -150 0 -100 50 0 VSS
port 1 nsew
<< end >>
