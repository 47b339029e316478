* Low-noise combiner: differential cascode pair, tail coil and balun to RX
.subckt combiner na nb rx vcc gnd vbcomb vbcasc b4 b5 e4 e5 c6 c7 vbcascbase vbcascmim lbypass=0 lfeed=0 ltrack=20p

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

* cascode base bypass, 1.35 pF, on the bias line and the core's stopper
lbypass vbcasc bypass {lbypass}
xccas bypass gnd cap_cmim w=30e-6 l=30e-6

* The core's stopper Rstop joins the shared base track of Q6 and Q7 to xccas, and its local MIM
* Cbase grounds the track for the TX tone's common mode, which reaches the bases from c6 and c7
* through the cascodes' base-collector capacitance. The MIM's plate is a pin of the core, joined here
* through the track's inductance, estimated as at the divider's track (20 pH).
ltrack vbcascbase vbcascmim {ltrack}

* primary shunt, 314 ohm differential, sets the gain and the RX match
xrsh c6 c7 gnd rppd w=2e-6 l=2.15e-6 b=0

* balun, primary centre tap on vcc
xbal c6 vcc c7 rx gnd balun lp=1.7n ls=0.54n
* RX shunt, 84 fF, cancels the secondary leakage inductance
xcrx rx gnd cap_cmim w=7.45e-6 l=7.45e-6
.ends combiner
