* L-network between a 50 ohm outer load and a node
.subckt lnet ext node vcc lshunt=560p wmim=10.6u

* series MIM, also the DC block
* a square of side wmim (10.6 um is 170 fF) sets the node level, about 75 ohm from 50 ohm at ext
Xseries ext node cap_cmim w={wmim} l={wmim}

* shunt coil, also the collector feed from vcc
* lshunt resonates the series branch, both wire loads below and the node's own capacitance.
* Each fF of extra node capacitance needs about 1.5 % less lshunt.
Xshunt node vcc coil l={lshunt}

* estimated wire loads
Cwire_ext ext 0 5f
Cwire_node node 0 5f
.ends lnet
