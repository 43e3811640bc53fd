* Drain-current noise of an nfet_01v8_lvt and a pfet_01v8_lvt at a set drain current, as the CDBA's shunt and mirror devices

.param current=10u w_nfet=3 l_nfet=1 w_pfet=13 l_pfet=1 vds_nfet=0.25 vds_pfet=0.4

* Each gate node has no DC path but a current source of the set current and a copy of the drain
* current, so the operating point puts exactly that current through the device. The 1 F to ground
* leaves the loop a gain of about 1e-9 at 10 kHz, so the gate is an AC ground for the noise. The
* drain sources carry an AC of 1 only because .noise needs an input source.
vsup vdd 0 {vdd}

* NFET, SOURCE AT GROUND, DRAIN AT VDS_NFET
vdn dn 0 dc {vds_nfet} ac 1
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w={w_nfet} l={l_nfet}
fn 0 gn vdn 1
in 0 gn {current}
cn gn 0 1
hn outn 0 vdn 1

* PFET, SOURCE AT VDD, DRAIN VDS_PFET BELOW IT
vdp dp 0 dc {vdd-vds_pfet} ac 1
xp dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w_pfet} l={l_pfet}
fp 0 gp vdp 1
ip gp 0 {current}
cp gp 0 1
hp outp 0 vdp 1

.nodeset v(gn)=0.65 v(gp)={vdd-0.65}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* BIAS
op
let idn_ua = -i(vdn) * 1e6
let idp_ua = i(vdp) * 1e6
let vgsn_v = v(gn)
let vgsp_v = v(vdd) - v(gp)
let vthn_v = @m.xn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vthp_v = abs(@m.xp.msky130_fd_pr__pfet_01v8_lvt[vth])
let gmn_us = @m.xn.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
let gmp_us = @m.xp.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e6
let vovn_v = vgsn_v - vthn_v
let vovp_v = vgsp_v - vthp_v
print idn_ua idp_ua vgsn_v vgsp_v vthn_v vthp_v vovn_v vovp_v gmn_us gmp_us

* NOISE DENSITY, A/SQRT(HZ) AS V/SQRT(HZ) ACROSS 1 OHM
noise v(outn) vdn dec 10 10k 10meg
setplot noise1
let sn = onoise_spectrum
wrdata kit_noise_n.txt sn
let sn_10k = sn[0]
let sn_100k = sn[10]
let sn_1meg = sn[20]
let sn_10meg = sn[30]
print sn_10k sn_100k sn_1meg sn_10meg
setplot const
noise v(outp) vdp dec 10 10k 10meg
setplot noise3
let sp = onoise_spectrum
wrdata kit_noise_p.txt sp
let sp_10k = sp[0]
let sp_100k = sp[10]
let sp_1meg = sp[20]
let sp_10meg = sp[30]
print sp_10k sp_100k sp_1meg sp_10meg
quit
.endc
.end
