magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< nwell >>
rect -36 -36 136 136
<< nsubdiff >>
rect 0 0 100 33
rect 0 33 33 67
rect 67 33 100 67
rect 0 67 100 100
<< nsubdiffcont >>
rect 33 33 67 67
<< locali >>
rect 0 0 100 33
rect 0 33 33 67
rect 67 33 100 67
rect 0 67 100 100
<< viali >>
rect 33 33 67 67
<< metal1 >>
rect 0 0 100 33
rect 0 33 33 67
rect 67 33 100 67
rect 0 67 100 100
<< end >>
