* aqc24 combiner alone at the TX tone's common-mode swing on NA and NB
.include ../spice/coil.spice
.include ../spice/balun.spice
.include ../spice/combiner.spice
.param swing=0.25 ramp=0.5n

xbias iref vcc 0 vbdiv vbcomb vbcasd vbcasc 0 0 0
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 bias
xcombiner na nb rx vcc 0 vbcomb vbcasc b4 b5 e4 e5 c6 c7 vbcascbase vbcascmim combiner
* the pair and its cascodes, from the core, whose other pins are grounded
xcore 0 0 0 0 0 0 0 0 0 0 b4 b5 e4 e5 c6 c7 x4 x5 vbcasc vbcascbase vbcascmim 0 0 0 0 0 0 0 0 0 core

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

.control
save @r.xcombiner.xlc.rseries[i]
tran 0.5p 10n
let tail = @r.xcombiner.xlc.rseries[i]
meas tran tail_dc avg tail from=0 to=0.2n
meas tran tail_max max tail from=5.854n to=10n
meas tran tail_min min tail from=5.854n to=10n
let side_dc_ma = 500*tail_dc
let side_peak_ma = 500*(tail_max - tail_dc)
let side_min_ma = 500*tail_min
print side_dc_ma side_peak_ma side_min_ma
.endc
.end
