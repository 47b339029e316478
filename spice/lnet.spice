* L-network between a 50 ohm outer load and a 140 ohm node
.subckt lnet ext node vcc lshunt=652p wmim=7.77u

* series MIM, also the DC block
* 91.9 fF (a square of side wmim) sets 140 ohm at the node from 50 ohm at ext
Xseries ext node cap_cmim w={wmim} l={wmim}

* shunt coil, also the collector feed from vcc
* 652 pH resonates the series branch and both wire loads below, with the coil's own Q = 12 loss
* counted in the 140 ohm. Each fF of extra node capacitance needs about 1.5 % less lshunt.
Xshunt node vcc coil l={lshunt}

* estimated wire loads
Cwire_ext ext 0 5f
Cwire_node node 0 5f
.ends lnet
