* KHN biquad of ideal CDBAs and signed ideal conductances

.param s1=1 s2=1 s3=1 s4=1 s5=1 s6=1
.param g1=49.58u g2=35.06u g3=35.06u g4=35.06u g5=49.58u g6=35.06u c1=11.157p c2=11.157p
.csparam f0_hz={sqrt(g2*g3*g6/(g4*c1*c2))/(2*3.14159265358979)}

vin in 0 dc 0 ac 1

* CDBA1, THE SUMMER
* Z1 meets only controlled sources, so 1 Tohm gives it a DC path of its own at 1 pS against G4.
vxp1 xp1 0 0
vxn1 xn1 0 0
fzp1 0 z1 vxp1 1
fzn1 z1 0 vxn1 1
rz1 z1 0 1t
ew1 hp 0 z1 0 1

* CDBA2, FIRST INTEGRATOR
vxp2 xp2 0 0
vxn2 xn2 0 0
fzp2 0 z2 vxp2 1
fzn2 z2 0 vxn2 1
c1 z2 0 {c1}
ew2 bp 0 z2 0 1

* CDBA3, SECOND INTEGRATOR
vxp3 xp3 0 0
vxn3 xn3 0 0
fzp3 0 z3 vxp3 1
fzn3 z3 0 vxn3 1
c2 z3 0 {c2}
ew3 lp 0 z3 0 1

* CONDUCTANCES
* Each pushes its signed G V into the X terminal that it feeds.
g1 0 xp1 in 0 {s1*g1}
g2 0 xp2 hp 0 {s2*g2}
g3 0 xp3 bp 0 {s3*g3}
g4 0 xn1 hp 0 {s4*g4}
g5 0 xn1 bp 0 {s5*g5}
g6 0 xn1 lp 0 {s6*g6}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 100 1k 100meg
let hp_real = real(v(hp))
let hp_imag = imag(v(hp))
let bp_real = real(v(bp))
let bp_imag = imag(v(bp))
let lp_real = real(v(lp))
let lp_imag = imag(v(lp))
wrdata khn_ideal_ac.txt hp_real hp_imag bp_real bp_imag lp_real lp_imag
print f0_hz
quit
.endc
.end
