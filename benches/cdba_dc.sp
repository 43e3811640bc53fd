* CDBA conveyed current against a slow ramp of differential current between its X terminals, Z held

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446 x_span=8u ramp=1
.csparam ramp={ramp}

* DIFFERENTIAL X CURRENT
* ixd takes its current out of Xn and puts it into Xp, so the X common mode sees none of it. It falls to
* -x_span in 10 us and rises to +x_span in 40 us, a thousand times slower than the X loop, so the Z
* current follows it as in a DC sweep. A DC sweep past the clipping point did not converge at fs, 27 C.
ixd xn xd dc 0 pwl(0 0 10u {-x_span} 50u {x_span})
vxd xd xp 0


* Each bench starts from the operating point of benches/cdba_op.sp, given as nodesets.

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
* OPERATING POINT
op
let idd_ua = -i(vsup) * 1e6
let offset_mv = (v(xp) - v(xn)) * 1e3
let o_level_v = v(o)
let xcm_level_v = (v(xp) + v(xn)) / 2
print idd_ua offset_mv o_level_v xcm_level_v
if ramp > 0
  * 0.1 us steps put the zero crossing of the ramp on sample 300
  tran 0.1u 50u 0 0.1u
  linearize
  let x_a = i(vxd)
  let z_a = i(vzh)
  wrdata cdba_dc.txt x_a z_a
end
quit
.endc
.end
