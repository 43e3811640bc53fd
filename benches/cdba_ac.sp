* CDBA small-signal figures with its quad loads: Rx, current gains, Rz, Cz, buffer gain and Rout, CMRR

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446
.param xcm_low=-70m xcm_high=55m
.csparam xcm_low={xcm_low} xcm_high={xcm_high}

* AC SOURCES
* The fixture holds Z at its DC level through vzs and the X common mode at Vcm + vxcm through a DC servo.
* Every AC magnitude starts at zero and the control script switches one on at a time.
ixp 0 xp dc 0 ac 0
ixn 0 xn dc 0 ac 0
io 0 o dc 0 ac 0


* Each bench starts from the operating point of benches/cdba_op.sp, given as nodesets.

.control
set wr_singlescale
option numdgt=10

* REST
op
let idd_ua = -i(vsup) * 1e6
let offset_mv = (v(xp) - v(xn)) * 1e3
let z_level_v = v(z)
let shift_mv = (v(z) - v(o)) * 1e3
let o_level_v = v(o)
let xcm_level_v = (v(xp) + v(xn)) / 2
print idd_ua offset_mv z_level_v shift_mv o_level_v xcm_level_v

* RX AND CURRENT GAINS
* Rx is the Xp - Xn difference per ampere into one X terminal, because the common mode is left to the
* quads and cancels in them. The phases of Z/Xp and of -Z/Xn at 500 kHz are in degrees, a lag below zero.
alter @ixp[acmag] = 1
ac dec 20 1k 10meg
let rx = mag(v(xp) - v(xn))
meas ac rx_p_ohm max rx from=1k to=1meg
meas ac rx_p_1meg_ohm find rx at=1meg
let zp = real(i(vzh))
meas ac gain_p find zp at=10k
let zp_mag = mag(i(vzh))
meas ac gain_p_500k find zp_mag at=500k
let zp_deg = cph(i(vzh)) * 180 / pi
meas ac phase_p_500k find zp_deg at=500k
alter @ixp[acmag] = 0
alter @ixn[acmag] = 1
ac dec 20 1k 10meg
let rx = mag(v(xp) - v(xn))
meas ac rx_n_ohm max rx from=1k to=1meg
let zn = real(i(vzh))
meas ac gain_n find zn at=10k
let zn_mag = mag(i(vzh))
meas ac gain_n_500k find zn_mag at=500k
let zn_deg = cph(-i(vzh)) * 180 / pi
meas ac phase_n_500k find zn_deg at=500k
alter @ixn[acmag] = 0

* RZ, CZ AND BUFFER GAIN
alter @vzs[acmag] = 1
ac dec 20 1k 10meg
let yz = -i(vzh)
let rz = 1 / real(yz)
meas ac rz_ohm find rz at=1k
let cz = imag(yz) / (2 * pi * frequency)
meas ac cz_f find cz at=1meg
let buffer = vm(o)
meas ac buffer_gain find buffer at=10k
meas ac buffer_gain_500k find buffer at=500k
alter @vzs[acmag] = 0

* ROUT
alter @io[acmag] = 1
ac dec 20 1k 10meg
meas ac rout_ohm max vm(o) from=1k to=1meg
alter @io[acmag] = 0

* COMMON-MODE REJECTION OVER THE X RANGE
* CMRR is the X common mode over the Xp - Xn difference that it leaves, and cmz the Z current that an
* equal current into both X terminals makes, per ampere at each terminal.
alter @ixp[acmag] = 1
alter @ixn[acmag] = 1
alter vxcm dc = $&xcm_low
ac dec 20 1k 10meg
let ratio = mag((v(xp) + v(xn)) / 2) / mag(v(xp) - v(xn))
let zc = mag(i(vzh))
meas ac cmrr_low_500k find ratio at=500k
meas ac cmz_low_500k find zc at=500k
meas ac cmrr_low_1500k find ratio at=1.5meg
meas ac cmz_low_1500k find zc at=1.5meg

alter vxcm dc = 0
ac dec 20 1k 10meg
let ratio = mag((v(xp) + v(xn)) / 2) / mag(v(xp) - v(xn))
let zc = mag(i(vzh))
meas ac cmrr_mid_500k find ratio at=500k
meas ac cmz_mid_500k find zc at=500k
meas ac cmrr_mid_1500k find ratio at=1.5meg
meas ac cmz_mid_1500k find zc at=1.5meg

alter vxcm dc = $&xcm_high
ac dec 20 1k 10meg
let ratio = mag((v(xp) + v(xn)) / 2) / mag(v(xp) - v(xn))
let zc = mag(i(vzh))
meas ac cmrr_high_500k find ratio at=500k
meas ac cmz_high_500k find zc at=500k
meas ac cmrr_high_1500k find ratio at=1.5meg
meas ac cmz_high_1500k find zc at=1.5meg
alter vxcm dc = 0
alter @ixp[acmag] = 0
alter @ixn[acmag] = 0

quit
.endc
.end
