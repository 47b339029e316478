* aqc24 replica loop gains, each opened at its sense pin by a series voltage source
.include ../spice/aqc24.spice
.include loads.sp

vsupply supply 0 dc {vdd}

* opened: the bias cell ties each sense pin to its output, and here a source sits in that tie,
* between the follower's emitter (low impedance) and the replica's base feed (20 kohm or more)
rsupply supply vcc 0.5
iref supply iref dc 100u
riref supply iref 1meg
xbody iref vcc 0 vbdiv vbcomb vbcasd vbcasc divsense combsense bias_body
vinjectdiv divsense vbdiv dc 0 ac 1
vinjectcomb combsense vbcomb dc 0 ac 0
xloads vcc vbdiv vbcomb vbcasd vbcasc vbc vbc vbcasc vbcbase vbcascbase loads

* closed, the cell itself, for the operating point that the opened loop must keep
rsupplyclosed supply vccclosed 0.5
irefclosed supply irefclosed dc 100u
rirefclosed supply irefclosed 1meg
xbias irefclosed vccclosed 0 vbdivclosed vbcombclosed vbcasdclosed vbcascclosed bias
xloadsclosed vccclosed vbdivclosed vbcombclosed vbcasdclosed vbcascclosed vbcclosed vbcclosed
+ vbcascclosed vbcbaseclosed vbcascbaseclosed loads

.control
op
let vbdiv_shift_mv = 1000*(v(vbdiv) - v(vbdivclosed))
let vbcomb_shift_mv = 1000*(v(vbcomb) - v(vbcombclosed))
echo "vbdiv_shift_mv = $&vbdiv_shift_mv"
echo "vbcomb_shift_mv = $&vbcomb_shift_mv"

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

let pm_min_deg = pm_comb_deg
if pm_comb_deg > $pm_div
  let pm_min_deg = $pm_div
end
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
