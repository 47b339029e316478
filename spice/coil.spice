* Lumped coil, Q = 12 at 24.125 GHz
* coil_spread is the one-sigma spread of L, drawn for each instance apart. At 0 no number is
* drawn, so the kit's mismatch samples stay as they are without it.
.param coil_spread=0

.subckt coil a b l=100p
.param f0=24.125g q0=12 qdc=300
.param x0={2*3.141592653589793*f0*l}
.param factor='coil_spread > 0 ? agauss(1, coil_spread, 1) : 1'

* A fixed series resistor alone would put the whole RF loss in the DC path, where it
* degenerates the pair's bias, so only x0/qdc is in series (the DC resistance) and the
* rest sits across the coil. k = Rp/x0 is the root that gives Q = q0 at f0.
.param share={q0/qdc}
.param k={(q0 + sqrt(q0*q0 + 4*(1 - share)*share))/(2*(1 - share))}

rseries a m {x0/qdc}
lcoil m b {l*factor}
rparallel m b {k*x0}
.ends coil
