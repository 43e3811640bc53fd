* nfet ABBA pair with its drain currents forced equal: input offset and bias point

.param vgate=0.8 itail=10u vdrain=1.0 gain=1e8 clamp=0.1

vsup vdd 0 {vdd}
vga ga 0 {vgate}
itail s 0 {itail}
vd vd 0 {vdrain}
vda da vd 0
vdb db vd 0
* The drain currents leave through vda and vdb, so their difference turns GB until they are equal.
* The tanh holds GB within 0.1 V of GA, where a runaway gate would find a false solution.
bgb gb 0 v = v(ga) - {clamp} * tanh({gain} / {clamp} * (i(vda) - i(vdb)))
xdut s da db ga gb vdd 0 abba_n

.control
op
let offset_mv = (v(gb) - v(ga)) * 1000
let ida_ua = -i(vda) * 1e6
let idb_ua = -i(vdb) * 1e6
let vs_v = v(s)
print offset_mv ida_ua idb_ua vs_v
quit
.endc
.end
