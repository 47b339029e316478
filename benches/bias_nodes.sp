* aqc24 bias nodes and cascode base branches, impedance into each from a 1 A AC test current
.include ../spice/aqc24.spice
.include loads.sp

* Bypasses: vbcasc has xccas and vbc has XCb (in the combiner and the divider), each of which can have
* lbypass of wiring. vbcomb sits behind 1 kohm from the feed bypasses xcfa and xcfb, which can have
* lfeed. vbdiv has no capacitor of its own and is held at RF by its follower alone.

vsupply supply 0 dc {vdd}

* product wiring
rsupply0 supply vcc0 0.5
iref0 supply iref0 dc 100u
riref0 supply iref0 1meg
xbias0 iref0 vcc0 0 vbdiv0 vbcomb0 vbcasd0 vbcasc0 bias
xloads0 vcc0 vbdiv0 vbcomb0 vbcasd0 vbcasc0 vbc0 vbcascbase0 vbc0 vbcascbase0 loads
itestvbcasc0 0 vbcasc0 dc 0 ac 0
itestvbc0 0 vbc0 dc 0 ac 0
itestvbdiv0 0 vbdiv0 dc 0 ac 0
itestvbcomb0 0 vbcomb0 dc 0 ac 0

* 50 pH in series with every bypass
rsupply50 supply vcc50 0.5
iref50 supply iref50 dc 100u
riref50 supply iref50 1meg
xbias50 iref50 vcc50 0 vbdiv50 vbcomb50 vbcasd50 vbcasc50 bias
xloads50 vcc50 vbdiv50 vbcomb50 vbcasd50 vbcasc50 vbc50 vbcascbase50 vbc50 vbcascbase50 loads
+ lbypass=50p lfeed=50p
itestvbcasc50 0 vbcasc50 dc 0 ac 0
itestvbc50 0 vbc50 dc 0 ac 0
itestvbdiv50 0 vbdiv50 dc 0 ac 0
itestvbcomb50 0 vbcomb50 dc 0 ac 0

* 100 pH in series with every bypass
rsupply100 supply vcc100 0.5
iref100 supply iref100 dc 100u
riref100 supply iref100 1meg
xbias100 iref100 vcc100 0 vbdiv100 vbcomb100 vbcasd100 vbcasc100 bias
xloads100 vcc100 vbdiv100 vbcomb100 vbcasd100 vbcasc100 vbc100 vbcascbase100 vbc100 vbcascbase100 loads
+ lbypass=100p lfeed=100p
itestvbcasc100 0 vbcasc100 dc 0 ac 0
itestvbc100 0 vbc100 dc 0 ac 0
itestvbdiv100 0 vbdiv100 dc 0 ac 0
itestvbcomb100 0 vbcomb100 dc 0 ac 0

* Branches: each cascode pair's base pin with whatever stands between it and the bypass. A 1 H coil
* in series with the bypasses and in the bias feeds leaves only the branch on the node at RF, at the
* product's operating point.
rsupplybranch supply vccbranch 0.5
irefbranch supply irefbranch dc 100u
rirefbranch supply irefbranch 1meg
xbiasbranch irefbranch vccbranch 0 vbdivbranch vbcombbranch vbcasdfeed vbcascfeed bias
lfeedvbcasd vbcasdfeed vbcasdbranch 1
lfeedvbcasc vbcascfeed vbcascbranch 1
xloadsbranch vccbranch vbdivbranch vbcombbranch vbcasdbranch vbcascbranch vbcbranch vbcascbasebranch
+ vbcbranch vbcascbasebranch loads lbypass=1
itestbranchvbcasc 0 vbcascbranch dc 0 ac 0
itestbranchvbc 0 vbcbranch dc 0 ac 0

* the core's base pins alone, fed through 1 H from their blocks
rsupplypin supply vccpin 0.5
irefpin supply irefpin dc 100u
rirefpin supply irefpin 1meg
xbiaspin irefpin vccpin 0 vbdivpin vbcombpin vbcasdpin vbcascpin bias
xloadspin vccpin vbdivpin vbcombpin vbcasdpin vbcascpin vbcpin vbcascbasepin corevbc corevbcasc loads
lpinvbc vbcpin corevbc 1
lpinvbcasc vbcascbasepin corevbcasc 1
itestpinvbc 0 corevbc dc 0 ac 0
itestpinvbcasc 0 corevbcasc dc 0 ac 0

.control
op

* vbcasc, with its branch and pin
alter itestvbcasc0 ac = 1
alter itestvbcasc50 ac = 1
alter itestvbcasc100 ac = 1
alter itestbranchvbcasc ac = 1
alter itestpinvbcasc ac = 1
ac dec 100 10meg 60g
let r0 = real(v(vbcasc0))
let r50 = real(v(vbcasc50))
let r100 = real(v(vbcasc100))
let rbranch = real(v(vbcascbranch))
let rpin = real(v(corevbcasc))
meas ac vbcasc_0ph_ohm min r0
set vbcasc_0ph_ohm = $&vbcasc_0ph_ohm
meas ac vbcasc_50ph_ohm min r50
set vbcasc_50ph_ohm = $&vbcasc_50ph_ohm
meas ac vbcasc_100ph_ohm min r100
set vbcasc_100ph_ohm = $&vbcasc_100ph_ohm
meas ac branch_vbcasc_ohm min rbranch from=7.5g to=38g
set branch_vbcasc_ohm = $&branch_vbcasc_ohm
meas ac pin_vbcasc_ohm min rpin from=7.5g to=38g
set pin_vbcasc_ohm = $&pin_vbcasc_ohm
alter itestvbcasc0 ac = 0
alter itestvbcasc50 ac = 0
alter itestvbcasc100 ac = 0
alter itestbranchvbcasc ac = 0
alter itestpinvbcasc ac = 0

* vbc, with its branch and pin
alter itestvbc0 ac = 1
alter itestvbc50 ac = 1
alter itestvbc100 ac = 1
alter itestbranchvbc ac = 1
alter itestpinvbc ac = 1
ac dec 100 10meg 60g
let r0 = real(v(vbc0))
let r50 = real(v(vbc50))
let r100 = real(v(vbc100))
let rbranch = real(v(vbcbranch))
let rpin = real(v(corevbc))
meas ac vbc_0ph_ohm min r0
set vbc_0ph_ohm = $&vbc_0ph_ohm
meas ac vbc_50ph_ohm min r50
set vbc_50ph_ohm = $&vbc_50ph_ohm
meas ac vbc_100ph_ohm min r100
set vbc_100ph_ohm = $&vbc_100ph_ohm
meas ac branch_vbc_ohm min rbranch from=7.5g to=38g
set branch_vbc_ohm = $&branch_vbc_ohm
meas ac pin_vbc_ohm min rpin from=7.5g to=38g
set pin_vbc_ohm = $&pin_vbc_ohm
alter itestvbc0 ac = 0
alter itestvbc50 ac = 0
alter itestvbc100 ac = 0
alter itestbranchvbc ac = 0
alter itestpinvbc ac = 0

* vbdiv
alter itestvbdiv0 ac = 1
alter itestvbdiv50 ac = 1
alter itestvbdiv100 ac = 1
ac dec 100 10meg 60g
let r0 = real(v(vbdiv0))
let r50 = real(v(vbdiv50))
let r100 = real(v(vbdiv100))
meas ac vbdiv_0ph_ohm min r0
set vbdiv_0ph_ohm = $&vbdiv_0ph_ohm
meas ac vbdiv_50ph_ohm min r50
set vbdiv_50ph_ohm = $&vbdiv_50ph_ohm
meas ac vbdiv_100ph_ohm min r100
set vbdiv_100ph_ohm = $&vbdiv_100ph_ohm
alter itestvbdiv0 ac = 0
alter itestvbdiv50 ac = 0
alter itestvbdiv100 ac = 0

* vbcomb
alter itestvbcomb0 ac = 1
alter itestvbcomb50 ac = 1
alter itestvbcomb100 ac = 1
ac dec 100 10meg 60g
let r0 = real(v(vbcomb0))
let r50 = real(v(vbcomb50))
let r100 = real(v(vbcomb100))
meas ac vbcomb_0ph_ohm min r0
set vbcomb_0ph_ohm = $&vbcomb_0ph_ohm
meas ac vbcomb_50ph_ohm min r50
set vbcomb_50ph_ohm = $&vbcomb_50ph_ohm
meas ac vbcomb_100ph_ohm min r100
set vbcomb_100ph_ohm = $&vbcomb_100ph_ohm

* least of each node over the wiring, and of everything
* min(x, y) is (x + y - |x - y|)/2
let vbcasc_re_min_ohm = $vbcasc_0ph_ohm
let vbcasc_re_min_ohm = (vbcasc_re_min_ohm + $vbcasc_50ph_ohm - abs(vbcasc_re_min_ohm - $vbcasc_50ph_ohm))/2
let vbcasc_re_min_ohm = (vbcasc_re_min_ohm + $vbcasc_100ph_ohm - abs(vbcasc_re_min_ohm - $vbcasc_100ph_ohm))/2
let vbc_re_min_ohm = $vbc_0ph_ohm
let vbc_re_min_ohm = (vbc_re_min_ohm + $vbc_50ph_ohm - abs(vbc_re_min_ohm - $vbc_50ph_ohm))/2
let vbc_re_min_ohm = (vbc_re_min_ohm + $vbc_100ph_ohm - abs(vbc_re_min_ohm - $vbc_100ph_ohm))/2
let vbdiv_re_min_ohm = $vbdiv_0ph_ohm
let vbdiv_re_min_ohm = (vbdiv_re_min_ohm + $vbdiv_50ph_ohm - abs(vbdiv_re_min_ohm - $vbdiv_50ph_ohm))/2
let vbdiv_re_min_ohm = (vbdiv_re_min_ohm + $vbdiv_100ph_ohm - abs(vbdiv_re_min_ohm - $vbdiv_100ph_ohm))/2
let vbcomb_re_min_ohm = $vbcomb_0ph_ohm
let vbcomb_re_min_ohm = (vbcomb_re_min_ohm + $vbcomb_50ph_ohm - abs(vbcomb_re_min_ohm - $vbcomb_50ph_ohm))/2
let vbcomb_re_min_ohm = (vbcomb_re_min_ohm + $vbcomb_100ph_ohm - abs(vbcomb_re_min_ohm - $vbcomb_100ph_ohm))/2
let node_re_min_ohm = vbcasc_re_min_ohm
let node_re_min_ohm = (node_re_min_ohm + vbc_re_min_ohm - abs(node_re_min_ohm - vbc_re_min_ohm))/2
let node_re_min_ohm = (node_re_min_ohm + vbdiv_re_min_ohm - abs(node_re_min_ohm - vbdiv_re_min_ohm))/2
let node_re_min_ohm = (node_re_min_ohm + vbcomb_re_min_ohm - abs(node_re_min_ohm - vbcomb_re_min_ohm))/2
let branch_re_min_ohm = $branch_vbcasc_ohm
let branch_re_min_ohm = (branch_re_min_ohm + $branch_vbc_ohm - abs(branch_re_min_ohm - $branch_vbc_ohm))/2
echo "vbcasc_re_min_ohm = $&vbcasc_re_min_ohm"
echo "vbc_re_min_ohm = $&vbc_re_min_ohm"
echo "vbdiv_re_min_ohm = $&vbdiv_re_min_ohm"
echo "vbcomb_re_min_ohm = $&vbcomb_re_min_ohm"
echo "node_re_min_ohm = $&node_re_min_ohm"
echo "branch_re_min_ohm = $&branch_re_min_ohm"
.endc
.end
