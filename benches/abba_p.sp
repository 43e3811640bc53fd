* pfet ABBA pair with its drain currents forced equal: input offset and bias point

.param vgate=0.2 itail=10u vdrain=0.3 gain=1e8 clamp=0.1

vsup vdd 0 {vdd}
vga ga 0 {vgate}
itail vdd s {itail}
vd vd 0 {vdrain}
vda da vd 0
vdb db vd 0
* The drain currents enter vda and vdb, so their difference lowers GB until they are equal.
* The tanh holds GB within 0.1 V of GA, where a runaway gate would find a false solution.
bgb gb 0 v = v(ga) - {clamp} * tanh({gain} / {clamp} * (i(vda) - i(vdb)))
xdut s da db ga gb vdd 0 abba_p
.nodeset v(gb)={vgate}

.control
op
let offset_mv = (v(gb) - v(ga)) * 1000
let ida_ua = i(vda) * 1e6
let idb_ua = i(vdb) * 1e6
let vs_v = v(s)
print offset_mv ida_ua idb_ua vs_v
quit
.endc
.end
