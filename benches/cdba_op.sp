* CDBA operating point with its quad loads, written out as the starting point of the other benches

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446

* Source stepping where direct Newton fails, because gmin stepping from the nodesets did not end at
* sf, -40 C. Failed Newton steps overflow the res_xhigh_po body expression and source stepping meets
* singular matrices at its nodes. The driver accepts those two messages here only, and only with the
* operating point at the working levels: O and the X common mode at Vcm, and current in the X devices
* and the sensor's tail, which a second solution of source stepping leaves off.
.option gminsteps=0

.control
set wr_singlescale
option numdgt=10
op
let idd_ua = -i(vsup) * 1e6
let offset_mv = (v(xp) - v(xn)) * 1e3
let o_level_v = v(o)
let xcm_level_v = (v(xp) + v(xn)) / 2
let cg_p_ua = abs(@m.xd.xm8_0.msky130_fd_pr__nfet_01v8_lvt[id]) * 6e6
let cg_n_ua = abs(@m.xd.xm7_0.msky130_fd_pr__nfet_01v8_lvt[id]) * 6e6
let tail_finger_ua = abs(@m.xd.xm0_0.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
print idd_ua offset_mv o_level_v xcm_level_v cg_p_ua cg_n_ua tail_finger_ua
* Gate drive over threshold and gm/Id of the devices whose current reaches Z: the X device at Xp and the
* mirror's output device
let vov_x_mv = (@m.xd.xm8_0.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xd.xm8_0.msky130_fd_pr__nfet_01v8_lvt[vth]) * 1e3
let gm_id_x = @m.xd.xm8_0.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xd.xm8_0.msky130_fd_pr__nfet_01v8_lvt[id]
let vov_mirror_mv = (abs(@m.xd.xm10_0.msky130_fd_pr__pfet_01v8_lvt[vgs]) - abs(@m.xd.xm10_0.msky130_fd_pr__pfet_01v8_lvt[vth])) * 1e3
let gm_id_mirror = @m.xd.xm10_0.msky130_fd_pr__pfet_01v8_lvt[gm] / abs(@m.xd.xm10_0.msky130_fd_pr__pfet_01v8_lvt[id])
print vov_x_mv gm_id_x vov_mirror_mv gm_id_mirror
print all > cdba_op.txt
quit
.endc
.end
