magic
tech sky130A
magscale 1 2
timestamp 1798146000
<< nwell >>
rect -40 -62 960 334
<< pmoslvt >>
rect 60 0 860 200
<< pdiff >>
rect 0 0 12 200
rect 12 0 46 12
rect 12 188 46 200
rect 46 0 60 200
rect 860 0 874 200
rect 874 0 908 12
rect 874 188 908 200
rect 908 0 920 200
<< pdiffc >>
rect 12 12 46 188
rect 874 12 908 188
<< poly >>
rect 60 -26 860 0
rect 60 200 860 248
rect 60 248 100 282
rect 820 248 860 282
rect 60 282 860 298
<< polycont >>
rect 100 248 820 282
<< locali >>
rect 12 -4 46 12
rect 12 188 46 204
rect 874 -4 908 12
rect 874 188 908 204
rect 84 248 100 282
rect 820 248 836 282
<< viali >>
rect 12 12 46 188
rect 874 12 908 188
rect 100 248 820 282
<< metal1 >>
rect 6 0 52 12
rect 6 12 12 188
rect 46 12 52 188
rect 6 188 52 200
rect 868 0 914 12
rect 868 12 874 188
rect 908 12 914 188
rect 868 188 914 200
rect 94 236 826 248
rect 94 248 100 282
rect 820 248 826 282
rect 94 282 826 294
<< end >>
