* Lumped balun, Q = 12 at 24.125 GHz
*
* CMRR is 33 dB at 24.125 GHz with the default values. It is the output at s1
* (s2 and pc grounded, 50 ohm load) for a differential current into p1 and p2,
* against the output for the same current into both in phase. The two primary
* halves are symmetric, so the common mode reaches s1 only through cw.
.subckt balun p1 pc p2 s1 s2 lp=2.6n ls=0.44n kp=0.6 ks=0.6 km=0.6 cw=20f
.param f0=24.125g q0=12 qdc=300 w0={2*3.141592653589793*f0}
.param lph={lp/(2*(1+kp))} lsh={ls/(2*(1+ks))}
.param xp={w0*lph*(1+kp)} xs={w0*lsh*(1+ks)}
.param rpac={xp/q0 - xp/qdc}

* Each winding is two coupled halves. km couples every primary half to every
* secondary half (k = 0.75 end to end), and each half carries the series loss
* that gives its whole winding Q = 12 at f0. In the primary only x/qdc of it is
* there at DC: the rest is shunted by a coil of ten times its reactance, which is
* open at f0 and a short at DC, so the cascodes' collector current does not cross
* it. The secondary carries no DC, and keeps its whole loss in series so that RX
* does not look like a lossless short at low frequency.

* primary halves
rp1 p1 pa1 {xp/qdc}
rpac1 pa1 pa {rpac}
lpac1 pa1 pa {10*rpac/w0}
lp1 pa pc {lph}
rp2 pc pb1 {xp/qdc}
rpac2 pb1 pb {rpac}
lpac2 pb1 pb {10*rpac/w0}
lp2 pb p2 {lph}

* secondary halves
rs1 s1 sa {xs/q0}
ls1 sa sm {lsh}
rs2 sm sb {xs/q0}
ls2 sb s2 {lsh}

* coupling
kpp lp1 lp2 {kp}
kss ls1 ls2 {ks}
k11 lp1 ls1 {km}
k12 lp1 ls2 {km}
k21 lp2 ls1 {km}
k22 lp2 ls2 {km}

* interwinding capacitance, spread 1:2:1 over the ends and the middle
cw1 p1 s1 {cw/4}
cw2 pc sm {cw/2}
cw3 p2 s2 {cw/4}
.ends balun
