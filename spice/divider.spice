* aqc24 in-phase divider
.subckt divider tx na nb vcc gnd vbdiv vbcasd b1 c1 e1 e2 e3 vbc vbcbase vbcmim lbypass=0 ltrack=20p

* The bypass's wiring, lbypass, is 0 in the product netlist. The bias-node testbench sets 50 and
* 100 pH to check the node with a drawn connection.

* input match
* C1 and L1 step the 50 ohm port up to 200 ohm at m, which gives Q1 enough drive for its 25 ohm
* emitter resistor. Rsh takes the power that Q1 does not need. vcc is not used inside the block.
* C1 76 fF, series arm of the step-up, also blocks DC at tx
XC1 tx m cap_cmim w=7.09u l=7.09u
* L1 415 pH, shunt arm, tuned against Q1's input susceptance
XL1 m gnd coil l=415p
* Rsh 360 ohm sets the 200 ohm level at m. The slow corners' tone sets the floor, and Q1's and Q2's
* peak Vce at the fast corners the ceiling.
XRsh m gnd gnd rppd w=2.00u l=2.51u b=0
* C2 1 pF, DC block to the base, 7 ohm at 24 GHz
XC2 m bs cap_cmim w=25.77u l=25.77u
* Rbs 20 ohm base stopper, keeps Q1's input conductance positive up to 60 GHz
XRbs bs b1 gnd rppd w=10.00u l=0.50u b=0

* Q1 bias and degeneration
* Rb 2 kohm base feed, the value the bias mirror is scaled for
XRb vbdiv b1 gnd rppd w=1u l=7.51u b=0
* Re 18 ohm makes Q1's transconductance mostly a resistor's, which narrows the tone power's
* spread over the corners. The replica that drives vbdiv must carry ten times this in its emitter
* (Nx=1 against Nx=10), or Q1 idles far below its 4.7 mA.
XRe e1 gnd gnd rppd w=14.00u l=0.70u b=0

* split coils and midpoint capacitors
* Lr 264 pH, with Cr, sets the current step from Q1 to the cascodes
XLr2 c1 e2 coil l=264p
XLr3 c1 e3 coil l=264p
* Cr 155 fF with the cascode's own emitter capacitance resonates with Lr, where the
* branch currents are least sensitive to the cascodes
XCr2 e2 gnd cap_cmim w=10.11u l=10.11u
XCr3 e3 gnd cap_cmim w=10.11u l=10.11u

* cascode base feed and bypass
* Rbc 200 ohm hides the bias source's impedance from the cascode bases, 1 mV drop
XRbc vbcasd vbc gnd rppd w=1.00u l=0.50u b=0
* Cb 2 pF, 3 ohm at 24 GHz. The core's stopper Rstop stands between it and the bases.
* The wiring sits on Cb's ground side. On the vbc side its branch left vbc with no usable pivot in
* the first Newton step of some mismatch draws ("singular matrix: check node vbc").
XCb vbc bypass cap_cmim w=36.46u l=36.46u
Lbypass bypass gnd {lbypass}

* The core draws the local MIM Cbase beside the shared base track and leaves its plate as a pin,
* since Magic extracts no inductance. The track's inductance from the MIM's tap to the farthest base
* is put back here. Estimate for a straight bar of length l, width w and thickness t,
* L = 0.2 l (ln(2 l/(w + t)) + 0.5) nH with l in mm: the half track of 25 um at 1.5 um by 0.49 um
* (Metal3) gives 19 pH, taken as 20 pH with no credit for the bases being spread along it.
Ltrack vbcbase vbcmim {ltrack}


.ends divider
