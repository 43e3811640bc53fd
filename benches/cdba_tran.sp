* CDBA in time: X loop step, buffer under a load current tone, supply current under a 100 mV tone at O

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446
.param x_step_a=0.5u o_tone_a=30u z_tone_v=0.1 ftone=500k periods=8 samples=200
.csparam x_step_a={x_step_a} o_tone_a={o_tone_a} z_tone_v={z_tone_v} ftone={ftone}
.csparam tstep={1/(ftone*samples)} tstop={periods/ftone}

* SOURCES
* Every source starts at zero and the control script switches one on at a time.
ixs xn xp dc 0 pulse(0 0 10n 1n 1n 1 2)
iot 0 o dc 0 sin(0 0 {ftone})


* Each bench starts from the operating point of benches/cdba_op.sp, given as nodesets.

.control
set wr_singlescale
set wr_vecnames
option numdgt=10 method=gear reltol=1e-5

* OPERATING POINT
op
let idd_ua = -i(vsup) * 1e6
let offset_mv = (v(xp) - v(xn)) * 1e3
let o_level_v = v(o)
let xcm_level_v = (v(xp) + v(xn)) / 2
print idd_ua offset_mv o_level_v xcm_level_v

* X LOOP STEP
* A differential current step with Z held. The Z current rises to the conveyed step and must not ring.
alter @ixs[pulse] = [ 0 $&x_step_a 10n 1n 1n 1 2 ]
tran 0.05n 150n 0 0.05n
let z_a = i(vzh)
wrdata cdba_step.txt z_a
alter @ixs[pulse] = [ 0 0 10n 1n 1n 1 2 ]

* BUFFER UNDER A LOAD CURRENT TONE
alter @iot[sin] = [ 0 $&o_tone_a $&ftone ]
tran $&tstep $&tstop 0 $&tstep
linearize
let o_v = v(o)
wrdata cdba_load.txt o_v
alter @iot[sin] = [ 0 0 $&ftone ]

* SUPPLY UNDER A TONE AT O
alter @vzs[sin] = [ 0 $&z_tone_v $&ftone ]
tran $&tstep $&tstop 0 $&tstep
linearize
let supply_a = -i(vsup)
let o_v = v(o)
wrdata cdba_tone.txt supply_a o_v
quit
.endc
.end
