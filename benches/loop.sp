* aqc24 replica loop gains and the switch gate level's, each opened at its sense pin by a series voltage source
.include ../spice/aqc24.spice
.include loads.sp

vsupply supply 0 dc {vdd}

* opened: the bias cell ties each sense pin to its output, and here a source sits in that tie,
* between the follower's emitter (low impedance) and the replica's base feed (20 kohm or more)
rsupply supply vcc 0.5
iref supply iref dc 100u
riref supply iref 1meg
xbody iref vcc 0 vbdiv vbcomb vbcasd vbcasc divsense combsense level levelsense bias_body
vinjectdiv divsense vbdiv dc 0 ac 1
vinjectcomb combsense vbcomb dc 0 ac 0
vinjectlevel levelsense level dc 0 ac 0
xloads vcc vbdiv vbcomb vbcasd vbcasc vbc vbc vbcasc vbcbase vbcascbase loads

* The switch gate level is opened between the level and the replica's gate. At code 7 the decoder
* hangs all ten rbal units on the level, each a 5 um switch behind its 20 um rppd gate resistor.
.subckt switch_unit gate
xgateresistor gate inner 0 rppd w=0.5u l=20u b=0
xswitch 0 inner 0 0 sg13_hv_nmos w=5u l=0.45u ng=2 as=0.85p ad=0.85p ps=6.7u pd=6.7u
.ends switch_unit
xdecoder vcc vcc vcc level vcc 0 gate1 gate2 gate3 gate4 gate5 gate6 gate7 trim_decoder
xunit1 gate1 switch_unit
xunit2 gate2 switch_unit
xunit3 gate3 switch_unit
xunit4 gate4 switch_unit
xunit5a gate5 switch_unit
xunit5b gate5 switch_unit
xunit6a gate6 switch_unit
xunit6b gate6 switch_unit
xunit7a gate7 switch_unit
xunit7b gate7 switch_unit

* closed, the cell itself, for the operating point that the opened loop must keep
rsupplyclosed supply vccclosed 0.5
irefclosed supply irefclosed dc 100u
rirefclosed supply irefclosed 1meg
xbias irefclosed vccclosed 0 vbdivclosed vbcombclosed vbcasdclosed vbcascclosed 0 0 0
+ gate1_closed gate2_closed gate3_closed gate4_closed gate5_closed gate6_closed gate7_closed bias
xloadsclosed vccclosed vbdivclosed vbcombclosed vbcasdclosed vbcascclosed vbcclosed vbcclosed
+ vbcascclosed vbcbaseclosed vbcascbaseclosed loads

.control
op
let vbdiv_shift_mv = 1000*(v(vbdiv) - v(vbdivclosed))
let vbcomb_shift_mv = 1000*(v(vbcomb) - v(vbcombclosed))
echo "vbdiv_shift_mv = $&vbdiv_shift_mv"
echo "vbcomb_shift_mv = $&vbcomb_shift_mv"
let level_shift_mv = 1000*(v(level) - v(xbias.level))
echo "level_shift_mv = $&level_shift_mv"

ac dec 50 10 10g
let loopdiv = -v(vbdiv)/v(divsense)
let gaindiv = db(loopdiv)
let phasediv = 180/pi*cph(loopdiv)
meas ac dc_gain_div_db find gaindiv at=10
meas ac ugf_div_hz when gaindiv=0 fall=1
meas ac phase_div find phasediv at=$&ugf_div_hz
let pm_div_deg = 180 + phase_div
echo "pm_div_deg = $&pm_div_deg"
set pm_div = $&pm_div_deg

alter vinjectdiv ac = 0
alter vinjectcomb ac = 1
ac dec 50 10 10g
let loopcomb = -v(vbcomb)/v(combsense)
let gaincomb = db(loopcomb)
let phasecomb = 180/pi*cph(loopcomb)
meas ac dc_gain_comb_db find gaincomb at=10
meas ac ugf_comb_hz when gaincomb=0 fall=1
meas ac phase_comb find phasecomb at=$&ugf_comb_hz
let pm_comb_deg = 180 + phase_comb

echo "pm_comb_deg = $&pm_comb_deg"
set pm_comb = $&pm_comb_deg

alter vinjectcomb ac = 0
alter vinjectlevel ac = 1
ac dec 50 10 10g
let looplevel = -v(level)/v(levelsense)
let gainlevel = db(looplevel)
let phaselevel = 180/pi*cph(looplevel)
meas ac dc_gain_level_db find gainlevel at=10
meas ac ugf_level_hz when gainlevel=0 fall=1
meas ac phase_level find phaselevel at=$&ugf_level_hz
let pm_level_deg = 180 + phase_level
echo "pm_level_deg = $&pm_level_deg"

let pm_min_deg = pm_level_deg
if pm_level_deg > $pm_comb
  let pm_min_deg = $pm_comb
end
if pm_min_deg > $pm_div
  let pm_min_deg = $pm_div
end
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
