* CDBA Xp - Xn noise of each device near 500 kHz, and the X loop broken at the gates of the X devices

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446 broken=0
.csparam broken={broken}

* SOURCES
* With the loop broken, the fixture's tp and tn drive the X devices' gates. vtest carries the AC test
* signal into them, and ixt a current into Xp for the open-loop X resistance.
vnin nin 0 dc 0 ac 1
rnin nin 0 1
ixt 0 xp dc 0 ac 0


* Each bench starts from the operating point of benches/cdba_op.sp, given as nodesets.

.control
set wr_singlescale
option numdgt=10

* OPERATING POINT
op
let idd_ua = -i(vsup) * 1e6
let offset_mv = (v(xp) - v(xn)) * 1e3
let o_level_v = v(o)
let xcm_level_v = (v(xp) + v(xn)) / 2
print idd_ua offset_mv o_level_v xcm_level_v
if broken = 0
  * 20 kHz around 500 kHz, so each device's share is its density times the square root of the band
  noise v(xp, xn) vnin lin 21 490k 510k 1
  setplot noise2
  print all > cdba_ex_noise.txt
  setplot noise1
  let ex_500k_nv = onoise_spectrum[10] * 1e9
  print ex_500k_nv
else
  alter @vtest[acmag] = 1
  ac lin 3 0.5meg 1meg
  let t = -(v(xd.gp) - v(xd.gn)) / (v(tp) - v(tn))
  let t_mag = mag(t[2])
  let t_phase = 180 / pi * cph(t)
  let t_phase_1meg = t_phase[2]
  print t_mag t_phase_1meg
  * Where the loop gain crosses 1, for its phase margin
  ac dec 100 1meg 1g
  let t = -(v(xd.gp) - v(xd.gn)) / (v(tp) - v(tn))
  let t_abs = mag(t)
  let t_deg = 180 / pi * cph(t)
  meas ac f_unity when t_abs=1 fall=1
  meas ac t_phase_unity find t_deg at=f_unity
  print f_unity t_phase_unity
  alter @vtest[acmag] = 0
  alter @ixt[acmag] = 1
  ac lin 3 0.5meg 1meg
  let rx_open = mag(v(xp) - v(xn))
  let rx_open_ohm = rx_open[2]
  print rx_open_ohm
end
quit
.endc
.end
