magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< metal3 >>
rect -40 -120 2260 2120
<< mimcap >>
rect 0 0 2000 40
rect 0 40 881 1960
rect 1119 40 2000 1960
rect 0 1960 2000 2000
<< mimcapcontact >>
rect 881 40 1119 1960
<< via3 >>
rect 2160 0 2224 2000
<< metal4 >>
rect 880 39 1120 40
rect 880 40 881 1960
rect 1119 40 1120 1960
rect 880 1960 1120 1961
rect 2144 -16 2240 0
rect 2144 0 2160 2000
rect 2224 0 2240 2000
rect 2144 2000 2240 2016
<< end >>
