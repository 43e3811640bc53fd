magic
tech sky130A
timestamp 1798149666
<< checkpaint >>
rect -612 -530 744 794
use strap  strap_0
array 0 2 -32 0 1 32
timestamp 1798146000
transform -1 0 50 0 1 100
box 0 0 32 32
<< end >>
