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
xbiasest irefest vccest 0 vbdivest vbcombest vbcasdest vbcascest 0 0 0
+ gate1_est gate2_est gate3_est gate4_est gate5_est gate6_est gate7_est bias
xloadsest vccest vbdivest vbcombest vbcasdest vbcascest vbcest vbcest vbcascest vbcbaseest vbcascbaseest loads
+ lbypass=100p lfeed=100p
ikickdivest 0 vbcbaseest dc 0 pulse(0 2m 0.2n 2p 2p 6p 1)
ikickcombest 0 vbcascbaseest dc 0 pulse(0 2m 1.2n 2p 2p 6p 1)

rsupply2x supply vcc2x 0.5
iref2x supply iref2x dc 100u
riref2x supply iref2x 1meg
xbias2x iref2x vcc2x 0 vbdiv2x vbcomb2x vbcasd2x vbcasc2x 0 0 0
+ gate1_2x gate2_2x gate3_2x gate4_2x gate5_2x gate6_2x gate7_2x bias
xloads2x vcc2x vbdiv2x vbcomb2x vbcasd2x vbcasc2x vbc2x vbc2x vbcasc2x vbcbase2x vbcascbase2x loads
+ lbypass=100p lfeed=100p ltrack=40p
ikickdiv2x 0 vbcbase2x dc 0 pulse(0 2m 0.2n 2p 2p 6p 1)
ikickcomb2x 0 vbcascbase2x dc 0 pulse(0 2m 1.2n 2p 2p 6p 1)

.control
tran 0.5p 2.2n 0 0.5p
* Two swings of each base, one period apart, once its kick has ended: the k-th maximum less the k-th
* minimum. Their ratio, the ringing frequency and the decay time constant (period over the
* log of the ratio) follow. An overdamped base has no second swing, and its figures are then missing.

* vbc, track at its estimate
let slope_vbc_est = deriv(v(vbcbaseest))
meas tran top1_vbc_est when slope_vbc_est=0 fall=1 from=0.21n to=1.1n
meas tran low1_vbc_est when slope_vbc_est=0 rise=1 from=0.21n to=1.1n
meas tran top2_vbc_est when slope_vbc_est=0 fall=2 from=0.21n to=1.1n
meas tran low2_vbc_est when slope_vbc_est=0 rise=2 from=0.21n to=1.1n
meas tran vtop1_vbc_est find v(vbcbaseest) at=top1_vbc_est
meas tran vlow1_vbc_est find v(vbcbaseest) at=low1_vbc_est
meas tran vtop2_vbc_est find v(vbcbaseest) at=top2_vbc_est
meas tran vlow2_vbc_est find v(vbcbaseest) at=low2_vbc_est
let ratio_vbc_est = (vtop2_vbc_est - vlow2_vbc_est)/(vtop1_vbc_est - vlow1_vbc_est)
let ring_vbc_est = 1e-9/(top2_vbc_est - top1_vbc_est)
let decay_vbc_est = 1e12*(top2_vbc_est - top1_vbc_est)/ln(1/ratio_vbc_est)
echo "vbc_est_peak_ratio = $&ratio_vbc_est"
echo "vbc_est_ring_ghz = $&ring_vbc_est"
echo "vbc_est_decay_ps = $&decay_vbc_est"

* vbcasc, track at its estimate
let slope_vbcasc_est = deriv(v(vbcascbaseest))
meas tran top1_vbcasc_est when slope_vbcasc_est=0 fall=1 from=1.21n to=2.1n
meas tran low1_vbcasc_est when slope_vbcasc_est=0 rise=1 from=1.21n to=2.1n
meas tran top2_vbcasc_est when slope_vbcasc_est=0 fall=2 from=1.21n to=2.1n
meas tran low2_vbcasc_est when slope_vbcasc_est=0 rise=2 from=1.21n to=2.1n
meas tran vtop1_vbcasc_est find v(vbcascbaseest) at=top1_vbcasc_est
meas tran vlow1_vbcasc_est find v(vbcascbaseest) at=low1_vbcasc_est
meas tran vtop2_vbcasc_est find v(vbcascbaseest) at=top2_vbcasc_est
meas tran vlow2_vbcasc_est find v(vbcascbaseest) at=low2_vbcasc_est
let ratio_vbcasc_est = (vtop2_vbcasc_est - vlow2_vbcasc_est)/(vtop1_vbcasc_est - vlow1_vbcasc_est)
let ring_vbcasc_est = 1e-9/(top2_vbcasc_est - top1_vbcasc_est)
let decay_vbcasc_est = 1e12*(top2_vbcasc_est - top1_vbcasc_est)/ln(1/ratio_vbcasc_est)
echo "vbcasc_est_peak_ratio = $&ratio_vbcasc_est"
echo "vbcasc_est_ring_ghz = $&ring_vbcasc_est"
echo "vbcasc_est_decay_ps = $&decay_vbcasc_est"

* vbc, track at twice its estimate
let slope_vbc_2x = deriv(v(vbcbase2x))
meas tran top1_vbc_2x when slope_vbc_2x=0 fall=1 from=0.21n to=1.1n
meas tran low1_vbc_2x when slope_vbc_2x=0 rise=1 from=0.21n to=1.1n
meas tran top2_vbc_2x when slope_vbc_2x=0 fall=2 from=0.21n to=1.1n
meas tran low2_vbc_2x when slope_vbc_2x=0 rise=2 from=0.21n to=1.1n
meas tran vtop1_vbc_2x find v(vbcbase2x) at=top1_vbc_2x
meas tran vlow1_vbc_2x find v(vbcbase2x) at=low1_vbc_2x
meas tran vtop2_vbc_2x find v(vbcbase2x) at=top2_vbc_2x
meas tran vlow2_vbc_2x find v(vbcbase2x) at=low2_vbc_2x
let ratio_vbc_2x = (vtop2_vbc_2x - vlow2_vbc_2x)/(vtop1_vbc_2x - vlow1_vbc_2x)
let ring_vbc_2x = 1e-9/(top2_vbc_2x - top1_vbc_2x)
let decay_vbc_2x = 1e12*(top2_vbc_2x - top1_vbc_2x)/ln(1/ratio_vbc_2x)
echo "vbc_2x_peak_ratio = $&ratio_vbc_2x"
echo "vbc_2x_ring_ghz = $&ring_vbc_2x"
echo "vbc_2x_decay_ps = $&decay_vbc_2x"

* vbcasc, track at twice its estimate
let slope_vbcasc_2x = deriv(v(vbcascbase2x))
meas tran top1_vbcasc_2x when slope_vbcasc_2x=0 fall=1 from=1.21n to=2.1n
meas tran low1_vbcasc_2x when slope_vbcasc_2x=0 rise=1 from=1.21n to=2.1n
meas tran top2_vbcasc_2x when slope_vbcasc_2x=0 fall=2 from=1.21n to=2.1n
meas tran low2_vbcasc_2x when slope_vbcasc_2x=0 rise=2 from=1.21n to=2.1n
meas tran vtop1_vbcasc_2x find v(vbcascbase2x) at=top1_vbcasc_2x
meas tran vlow1_vbcasc_2x find v(vbcascbase2x) at=low1_vbcasc_2x
meas tran vtop2_vbcasc_2x find v(vbcascbase2x) at=top2_vbcasc_2x
meas tran vlow2_vbcasc_2x find v(vbcascbase2x) at=low2_vbcasc_2x
let ratio_vbcasc_2x = (vtop2_vbcasc_2x - vlow2_vbcasc_2x)/(vtop1_vbcasc_2x - vlow1_vbcasc_2x)
let ring_vbcasc_2x = 1e-9/(top2_vbcasc_2x - top1_vbcasc_2x)
let decay_vbcasc_2x = 1e12*(top2_vbcasc_2x - top1_vbcasc_2x)/ln(1/ratio_vbcasc_2x)
echo "vbcasc_2x_peak_ratio = $&ratio_vbcasc_2x"
echo "vbcasc_2x_ring_ghz = $&ring_vbcasc_2x"
echo "vbcasc_2x_decay_ps = $&decay_vbcasc_2x"
.endc
.end
