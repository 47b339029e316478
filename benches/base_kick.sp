* aqc24 shared cascode bases kicked by a short current pulse, and how fast each rings down
.include ../spice/aqc24.spice
.include loads.sp

* Each copy kicks the divider's track at 0.2 ns and the combiner's at 1.2 ns, so that neither rings
* into the other's window. Every bypass has 100 pH of wiring; the tracks are at their estimate and
* at twice it.

vsupply supply 0 dc {vdd}

rsupplyest supply vccest 0.5
irefest supply irefest dc 100u
rirefest supply irefest 1meg
xbiasest irefest vccest 0 vbdivest vbcombest vbcasdest vbcascest bias
xloadsest vccest vbdivest vbcombest vbcasdest vbcascest vbcest vbcest vbcascest vbcbaseest vbcascbaseest loads
+ lbypass=100p lfeed=100p
ikickdivest 0 vbcbaseest dc 0 pulse(0 2m 0.2n 2p 2p 6p 1)
ikickcombest 0 vbcascbaseest dc 0 pulse(0 2m 1.2n 2p 2p 6p 1)

rsupply2x supply vcc2x 0.5
iref2x supply iref2x dc 100u
riref2x supply iref2x 1meg
xbias2x iref2x vcc2x 0 vbdiv2x vbcomb2x vbcasd2x vbcasc2x bias
xloads2x vcc2x vbdiv2x vbcomb2x vbcasd2x vbcasc2x vbc2x vbc2x vbcasc2x vbcbase2x vbcascbase2x loads
+ lbypass=100p lfeed=100p ltrack=40p
ikickdiv2x 0 vbcbase2x dc 0 pulse(0 2m 0.2n 2p 2p 6p 1)
ikickcomb2x 0 vbcascbase2x dc 0 pulse(0 2m 1.2n 2p 2p 6p 1)

.control
tran 0.5p 2.2n 0 0.5p
* Each base's excursion from its level just before the kick. The first peak falls within 100 ps;
* the ratio compares the largest excursion 100 to 200 ps after the kick with that first 100 ps,
* and the decay time is when the excursion last passes a tenth of its first peak.

* vbc, track at its estimate
meas tran level_vbc_est find v(vbcbaseest) at=0.2n
let excursion_vbc_est = abs(v(vbcbaseest) - level_vbc_est)
meas tran first_vbc_est max excursion_vbc_est from=0.2n to=0.3n
meas tran second_vbc_est max excursion_vbc_est from=0.3n to=0.4n
let ratio_vbc_est = second_vbc_est/first_vbc_est
let tenth_vbc_est = first_vbc_est/10
meas tran settle_vbc_est when excursion_vbc_est=$&tenth_vbc_est cross=last from=0.2n to=1.1n
let decay_ps_vbc_est = (settle_vbc_est - 0.2e-9)*1e12
echo "vbc_est_peak_ratio = $&ratio_vbc_est"
echo "vbc_est_decay_ps = $&decay_ps_vbc_est"

* vbcasc, track at its estimate
meas tran level_vbcasc_est find v(vbcascbaseest) at=1.2n
let excursion_vbcasc_est = abs(v(vbcascbaseest) - level_vbcasc_est)
meas tran first_vbcasc_est max excursion_vbcasc_est from=1.2n to=1.3n
meas tran second_vbcasc_est max excursion_vbcasc_est from=1.3n to=1.4n
let ratio_vbcasc_est = second_vbcasc_est/first_vbcasc_est
let tenth_vbcasc_est = first_vbcasc_est/10
meas tran settle_vbcasc_est when excursion_vbcasc_est=$&tenth_vbcasc_est cross=last from=1.2n to=2.1n
let decay_ps_vbcasc_est = (settle_vbcasc_est - 1.2e-9)*1e12
echo "vbcasc_est_peak_ratio = $&ratio_vbcasc_est"
echo "vbcasc_est_decay_ps = $&decay_ps_vbcasc_est"

* vbc, track at twice its estimate
meas tran level_vbc_2x find v(vbcbase2x) at=0.2n
let excursion_vbc_2x = abs(v(vbcbase2x) - level_vbc_2x)
meas tran first_vbc_2x max excursion_vbc_2x from=0.2n to=0.3n
meas tran second_vbc_2x max excursion_vbc_2x from=0.3n to=0.4n
let ratio_vbc_2x = second_vbc_2x/first_vbc_2x
let tenth_vbc_2x = first_vbc_2x/10
meas tran settle_vbc_2x when excursion_vbc_2x=$&tenth_vbc_2x cross=last from=0.2n to=1.1n
let decay_ps_vbc_2x = (settle_vbc_2x - 0.2e-9)*1e12
echo "vbc_2x_peak_ratio = $&ratio_vbc_2x"
echo "vbc_2x_decay_ps = $&decay_ps_vbc_2x"

* vbcasc, track at twice its estimate
meas tran level_vbcasc_2x find v(vbcascbase2x) at=1.2n
let excursion_vbcasc_2x = abs(v(vbcascbase2x) - level_vbcasc_2x)
meas tran first_vbcasc_2x max excursion_vbcasc_2x from=1.2n to=1.3n
meas tran second_vbcasc_2x max excursion_vbcasc_2x from=1.3n to=1.4n
let ratio_vbcasc_2x = second_vbcasc_2x/first_vbcasc_2x
let tenth_vbcasc_2x = first_vbcasc_2x/10
meas tran settle_vbcasc_2x when excursion_vbcasc_2x=$&tenth_vbcasc_2x cross=last from=1.2n to=2.1n
let decay_ps_vbcasc_2x = (settle_vbcasc_2x - 1.2e-9)*1e12
echo "vbcasc_2x_peak_ratio = $&ratio_vbcasc_2x"
echo "vbcasc_2x_decay_ps = $&decay_ps_vbcasc_2x"
.endc
.end
