* Low-noise combiner: differential cascode pair, tail coil and balun to RX
.subckt combiner na nb rx vcc gnd vbcomb vbcasc b4 b5 e4 e5 c6 c7 vbcascbase lbypass=0 lfeed=0

* The bypasses' wiring, lbypass at vbcasc and lfeed at the feed bypasses, is 0 in the product
* netlist. The bias-node testbench sets 50 and 100 pH to check the nodes with a drawn connection.

* DC blocks, 1.0 pF, whose 6.5 ohm at 24 GHz the base coils absorb
xcina na ia cap_cmim w=26e-6 l=26e-6
xcinb nb ib cap_cmim w=26e-6 l=26e-6

* base coils, 0.22 nH, tune the differential input real at 20 ohm a side
xlba ia b4 coil l=0.22n
xlbb ib b5 coil l=0.22n

* Base feed coils, 0.6 nH, resonate the pair's base-collector capacitance at the
* base, so both modes see it tuned out and the common mode stays near 300 ohm.
xlfa b4 fa coil l=0.4n
xlfb b5 fb coil l=0.4n
* feed bypass, 1.35 pF, grounds the feed coils and hides the bias resistors at RF
lfeeda fa fwa {lfeed}
lfeedb fb fwb {lfeed}
xcfa fwa gnd cap_cmim w=30e-6 l=30e-6
xcfb fwb gnd cap_cmim w=30e-6 l=30e-6
* bias resistors, 1 kohm, as the bias block expects
xrba vbcomb fa gnd rppd w=1e-6 l=3.6e-6 b=0
xrbb vbcomb fb gnd rppd w=1e-6 l=3.6e-6 b=0

* emitter coils, 20 pH, set the real part of the differential input
xlea e4 tail coil l=20p
xleb e5 tail coil l=20p
* Tail coil, 1.2 nH, seen by the common mode only. Its 0.61 ohm at DC carries both
* halves (4.3 mV), which the pair's replica in the bias block copies.
xlc tail gnd coil l=1.2n

* cascode base bypass, 1.35 pF
lbypass vbcasc bypass {lbypass}
xccas bypass gnd cap_cmim w=30e-6 l=30e-6

* Base stopper, 53 ohm, and stopper coil, 1.5 nH. The bases of Q6 and Q7 alone go down to -41 ohm
* near 17 GHz (fast_cold), which no bypass can hide, so the stopper holds the branch 5 ohm above that
* with rppd 7 % low. Both bases share one track in the core, so the pin carries the common mode only,
* and one stopper for the pair needs no new pin.
* The TX tone's common mode reaches c6 and c7, and the cascodes' base-collector capacitance carries it
* to the shared base. Through the stopper alone this cost about 3 dB of tone at the antenna. The coil
* leaves the branch's real part as it was (it only adds its own loss), but at 24 GHz its 230 ohm keeps
* most of the tone's current out of the stopper.
xrstop vbcasc stopper gnd rppd w=3.8e-6 l=0.5e-6 b=0
xlstop stopper vbcascbase coil l=1.5n

* primary shunt, 314 ohm differential, sets the gain and the RX match
xrsh c6 c7 gnd rppd w=2e-6 l=2.15e-6 b=0

* balun, primary centre tap on vcc
xbal c6 vcc c7 rx gnd balun lp=1.7n ls=0.54n
* RX shunt, 84 fF, cancels the secondary leakage inductance
xcrx rx gnd cap_cmim w=7.45e-6 l=7.45e-6
.ends combiner
