* conductances and capacitors of a 500 kHz, Q = 0.7071 set
.param g1=44.42882938u g2=31.41592654u g3=31.41592654u g4=31.41592654u
.param g5=44.42882938u g6=31.41592654u c1=10p c2=10p
