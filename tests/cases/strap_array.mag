magic
tech sky130A
timestamp 1798149666
use strap  strap_0
array 1 3 32 0 1 40
timestamp 1798146000
transform 0 -1 50 1 0 100
box 0 0 32 32
<< end >>
