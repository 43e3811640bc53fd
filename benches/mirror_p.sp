* pfet 1:4 mirror: output over input current with the output at the diode voltage, and at a fixed 0.6 V

.param iin=5u vfixed=0.6 track=1
.csparam iin={iin}

vsup vdd 0 {vdd}
iin g 0 {iin}
vout out held 0
bout held 0 v = {track} * v(g) + (1 - {track}) * {vfixed}
xdut vdd out g vdd 0 mirror_p

.control
op
let ratio = i(vout) / iin
let vg_v = v(g)
print ratio vg_v
alterparam track=0
reset
op
let ratio_fixed = i(vout) / iin
print ratio_fixed
quit
.endc
.end
