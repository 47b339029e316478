* aqc24 balun: differential against common-mode transfer to RX at 24.125 GHz
.include ../spice/balun.spice
.param dm=1

xbalun p1 0 p2 rx 0 balun
* primary driven by currents, as the cascodes drive it
ip1 0 p1 dc 0 ac 1
ip2 0 p2 dc 0 ac {1 - 2*dm}
rp1 p1 0 10k
rp2 p2 0 10k
rload rx 0 50

.control
ac lin 1 24.125g 24.125g
let differential = mag(v(rx))
set differential = "$&differential"
alterparam dm=0
reset
ac lin 1 24.125g 24.125g
let common = mag(v(rx))
let balun_cmrr_db = 20*log10($differential/common)
print balun_cmrr_db
.endc
.end
