* CDBA noise densities: the Z current, the Xp - Xn voltage and the buffer output, Z held

.param vcm=0.25 ibias=0.2u vovb=0.08 dv_f0=0.1446 dv_q=0.1365 dv_g4=0.1446

* Z CURRENT AS A VOLTAGE
* A CCVS of 1 V/A reads the current that leaves Z through vzh. It adds no noise.
hz zcur 0 vzh 1

* NOISE INPUT
* The noise analysis needs an input source with an AC value, and nothing in the circuit depends on it.
vnin nin 0 dc 0 ac 1
rnin nin 0 1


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

* The sweeps start at 500 Hz with 20 points a decade, so points 20, 60 and 80 fall on 5 kHz, 500 kHz
* and 5 MHz exactly, and the script reads them by index.
noise v(zcur) vnin dec 20 500 10meg
setplot noise1
let f_check = real(frequency[60])
let z_5k_pa = onoise_spectrum[20] * 1e12
let z_500k_pa = onoise_spectrum[60] * 1e12
print f_check z_5k_pa z_500k_pa
noise v(xp, xn) vnin dec 20 500 10meg
setplot noise3
let ex_5k_nv = onoise_spectrum[20] * 1e9
let ex_500k_nv = onoise_spectrum[60] * 1e9
print ex_5k_nv ex_500k_nv
noise v(o) vnin dec 20 500 10meg
setplot noise5
let o_5k_nv = onoise_spectrum[20] * 1e9
let o_500k_nv = onoise_spectrum[60] * 1e9
let o_5meg_nv = onoise_spectrum[80] * 1e9
let o_corner_khz = 5 * ((o_5k_nv / o_500k_nv) ^ 2 - 1)
print o_5k_nv o_500k_nv o_5meg_nv o_corner_khz
quit
.endc
.end
