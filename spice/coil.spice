* Lumped coil, Q = 12 at 24.125 GHz
.subckt coil a b l=100p
.param f0=24.125g q0=12
* series loss
r1 a m {2*pi*f0*l/q0}
l1 m b {l}
.ends coil
