* aqc24 combiner alone at the TX tone's common-mode swing on NA and NB
.include ../spice/coil.spice
.include ../spice/balun.spice
.include ../spice/combiner.spice
.param swing=0.25 ramp=0.5n

xbias iref vcc 0 vbdiv vbcomb vbcasd vbcasc bias
xcombiner na nb rx vcc 0 vbcomb vbcasc combiner

vsupply supply 0 dc {vdd}
rsupply supply vcc 0.5
iref supply iref dc 100u
riref supply iref 1meg
rrx rx 0 50

* both nodes driven in phase at the tone, around their DC level of vcc
bnode tone 0 v = {swing}*min(time/{ramp}, 1)*sin(2*pi*24.125g*time)
ena na vcc tone 0 1
enb nb vcc tone 0 1

* bias outputs that only the divider uses
rvbdiv vbdiv 0 100k
rvbcasd vbcasd 0 100k

.tran 0.5p 10n
.meas tran tail_dc avg par('@r.xcombiner.xlc.rseries[i]') from=0 to=0.2n
.meas tran tail_max max par('@r.xcombiner.xlc.rseries[i]') from=5.854n to=10n
.meas tran tail_min min par('@r.xcombiner.xlc.rseries[i]') from=5.854n to=10n
.meas tran side_dc_ma param='500*tail_dc'
.meas tran side_peak_ma param='500*(tail_max-tail_dc)'
.meas tran side_min_ma param='500*tail_min'
.end
