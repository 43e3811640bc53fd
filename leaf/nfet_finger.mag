magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< nmoslvt >>
rect 60 0 860 200
<< ndiff >>
rect 0 0 12 200
rect 12 0 46 12
rect 12 188 46 200
rect 46 0 60 200
rect 860 0 874 200
rect 874 0 908 12
rect 874 188 908 200
rect 908 0 920 200
<< ndiffc >>
rect 12 12 46 188
rect 874 12 908 188
<< poly >>
rect 60 -26 860 0
rect 60 200 860 240
rect 60 240 100 274
rect 820 240 860 274
rect 60 274 860 290
<< polycont >>
rect 100 240 820 274
<< locali >>
rect 12 -4 46 12
rect 12 188 46 204
rect 874 -4 908 12
rect 874 188 908 204
rect 84 240 100 274
rect 820 240 836 274
<< viali >>
rect 12 12 46 188
rect 874 12 908 188
rect 100 240 820 274
<< metal1 >>
rect 6 0 52 12
rect 6 12 12 188
rect 46 12 52 188
rect 6 188 52 200
rect 868 0 914 12
rect 868 12 874 188
rect 908 12 914 188
rect 868 188 914 200
rect 94 228 826 240
rect 94 240 100 274
rect 820 240 826 274
rect 94 274 826 286
<< end >>
