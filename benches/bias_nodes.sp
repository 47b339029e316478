* aqc24 bias nodes and cascode base branches, impedance into each from a 1 A AC test current
.include ../spice/aqc24.spice
.include loads.sp

* Bypasses: vbcasc has xccas and vbc has XCb (in the combiner and the divider), each of which can have
* lbypass of wiring. vbcomb sits behind 1 kohm from the feed bypasses xcfa and xcfb, which can have
* lfeed. vbdiv has no capacitor of its own and is held at RF by its follower alone. Each pair of
* cascode bases shares one track in the core, grounded by its local MIM through ltrack (20 pH
* estimated) and joined to its bypass through the stopper Rstop.

vsupply supply 0 dc {vdd}

* product wiring
rsupply0 supply vcc0 0.5
iref0 supply iref0 dc 100u
riref0 supply iref0 1meg
xbias0 iref0 vcc0 0 vbdiv0 vbcomb0 vbcasd0 vbcasc0 0 0 0
+ gate1_0 gate2_0 gate3_0 gate4_0 gate5_0 gate6_0 gate7_0 bias
xloads0 vcc0 vbdiv0 vbcomb0 vbcasd0 vbcasc0 vbc0 vbc0 vbcasc0 vbcbase0
+ vbcascbase0 loads
itestvbcasc0 0 vbcasc0 dc 0 ac 0
itestvbc0 0 vbc0 dc 0 ac 0
itestvbdiv0 0 vbdiv0 dc 0 ac 0
itestvbcomb0 0 vbcomb0 dc 0 ac 0

* 50 pH in series with every bypass
rsupply50 supply vcc50 0.5
iref50 supply iref50 dc 100u
riref50 supply iref50 1meg
xbias50 iref50 vcc50 0 vbdiv50 vbcomb50 vbcasd50 vbcasc50 0 0 0
+ gate1_50 gate2_50 gate3_50 gate4_50 gate5_50 gate6_50 gate7_50 bias
xloads50 vcc50 vbdiv50 vbcomb50 vbcasd50 vbcasc50 vbc50 vbc50 vbcasc50 vbcbase50
+ vbcascbase50 loads lbypass=50p lfeed=50p
itestvbcasc50 0 vbcasc50 dc 0 ac 0
itestvbc50 0 vbc50 dc 0 ac 0
itestvbdiv50 0 vbdiv50 dc 0 ac 0
itestvbcomb50 0 vbcomb50 dc 0 ac 0

* 100 pH in series with every bypass
rsupply100 supply vcc100 0.5
iref100 supply iref100 dc 100u
riref100 supply iref100 1meg
xbias100 iref100 vcc100 0 vbdiv100 vbcomb100 vbcasd100 vbcasc100 0 0 0
+ gate1_100 gate2_100 gate3_100 gate4_100 gate5_100 gate6_100 gate7_100 bias
xloads100 vcc100 vbdiv100 vbcomb100 vbcasd100 vbcasc100 vbc100 vbc100 vbcasc100 vbcbase100
+ vbcascbase100 loads lbypass=100p lfeed=100p
itestvbcasc100 0 vbcasc100 dc 0 ac 0
itestvbc100 0 vbc100 dc 0 ac 0
itestvbdiv100 0 vbdiv100 dc 0 ac 0
itestvbcomb100 0 vbcomb100 dc 0 ac 0

* the shared base tracks themselves, with 100 pH outside and the track at its estimate
rsupplytrack supply vcctrack 0.5
ireftrack supply ireftrack dc 100u
rireftrack supply ireftrack 1meg
xbiastrack ireftrack vcctrack 0 vbdivtrack vbcombtrack vbcasdtrack vbcasctrack 0 0 0
+ gate1_track gate2_track gate3_track gate4_track gate5_track gate6_track gate7_track bias
xloadstrack vcctrack vbdivtrack vbcombtrack vbcasdtrack vbcasctrack vbctrack vbctrack vbcasctrack vbcbasetrack
+ vbcascbasetrack loads lbypass=100p lfeed=100p
itestvbcascbasetrack 0 vbcascbasetrack dc 0 ac 0
itestvbcbasetrack 0 vbcbasetrack dc 0 ac 0

* and with the track at twice its estimate
rsupplytrack2x supply vcctrack2x 0.5
ireftrack2x supply ireftrack2x dc 100u
rireftrack2x supply ireftrack2x 1meg
xbiastrack2x ireftrack2x vcctrack2x 0 vbdivtrack2x vbcombtrack2x vbcasdtrack2x vbcasctrack2x 0 0 0
+ gate1_track2x gate2_track2x gate3_track2x gate4_track2x gate5_track2x gate6_track2x gate7_track2x bias
xloadstrack2x vcctrack2x vbdivtrack2x vbcombtrack2x vbcasdtrack2x vbcasctrack2x vbctrack2x vbctrack2x vbcasctrack2x vbcbasetrack2x
+ vbcascbasetrack2x loads lbypass=100p lfeed=100p ltrack=40p
itestvbcascbasetrack2x 0 vbcascbasetrack2x dc 0 ac 0
itestvbcbasetrack2x 0 vbcbasetrack2x dc 0 ac 0

* Branches: each stopper pin of the core with everything behind it (stopper, track, local MIM and
* bases), read from the outer bypass's side. A 1 H coil in series with the bypasses and in the bias
* feeds leaves only the branch on the node at RF, at the product's operating point.
rsupplybranch supply vccbranch 0.5
irefbranch supply irefbranch dc 100u
rirefbranch supply irefbranch 1meg
xbiasbranch irefbranch vccbranch 0 vbdivbranch vbcombbranch vbcasdfeed vbcascfeed 0 0 0
+ gate1_branch gate2_branch gate3_branch gate4_branch gate5_branch gate6_branch gate7_branch bias
lfeedvbcasd vbcasdfeed vbcasdbranch 1
lfeedvbcasc vbcascfeed vbcascbranch 1
xloadsbranch vccbranch vbdivbranch vbcombbranch vbcasdbranch vbcascbranch vbcbranch vbcbranch vbcascbranch
+ vbcbasebranch vbcascbasebranch loads lbypass=1
itestbranchvbcasc 0 vbcascbranch dc 0 ac 0
itestbranchvbc 0 vbcbranch dc 0 ac 0

.control
op
* vbcasc, its track and its branch
alter itestvbcasc0 ac = 1
alter itestvbcasc50 ac = 1
alter itestvbcasc100 ac = 1
alter itestbranchvbcasc ac = 1
alter itestvbcascbasetrack ac = 1
alter itestvbcascbasetrack2x ac = 1
ac dec 200 10meg 200g
let r = real(v(vbcasc0))
meas ac vbcasc_0ph_ohm min r
set vbcasc_0ph_ohm = $&vbcasc_0ph_ohm
let r = real(v(vbcasc50))
meas ac vbcasc_50ph_ohm min r
set vbcasc_50ph_ohm = $&vbcasc_50ph_ohm
let r = real(v(vbcasc100))
meas ac vbcasc_100ph_ohm min r
set vbcasc_100ph_ohm = $&vbcasc_100ph_ohm
let r = real(v(vbcascbranch))
meas ac branch_vbcasc_ohm min r
set branch_vbcasc_ohm = $&branch_vbcasc_ohm
let r = real(v(vbcascbasetrack))
meas ac vbcasc_track_ohm min r
set vbcasc_track_ohm = $&vbcasc_track_ohm
let r = real(v(vbcascbasetrack2x))
meas ac vbcasc_track2x_ohm min r
set vbcasc_track2x_ohm = $&vbcasc_track2x_ohm
alter itestvbcasc0 ac = 0
alter itestvbcasc50 ac = 0
alter itestvbcasc100 ac = 0
alter itestbranchvbcasc ac = 0
alter itestvbcascbasetrack ac = 0
alter itestvbcascbasetrack2x ac = 0

* vbc, its track and its branch
alter itestvbc0 ac = 1
alter itestvbc50 ac = 1
alter itestvbc100 ac = 1
alter itestbranchvbc ac = 1
alter itestvbcbasetrack ac = 1
alter itestvbcbasetrack2x ac = 1
ac dec 200 10meg 200g
let r = real(v(vbc0))
meas ac vbc_0ph_ohm min r
set vbc_0ph_ohm = $&vbc_0ph_ohm
let r = real(v(vbc50))
meas ac vbc_50ph_ohm min r
set vbc_50ph_ohm = $&vbc_50ph_ohm
let r = real(v(vbc100))
meas ac vbc_100ph_ohm min r
set vbc_100ph_ohm = $&vbc_100ph_ohm
let r = real(v(vbcbranch))
meas ac branch_vbc_ohm min r
set branch_vbc_ohm = $&branch_vbc_ohm
let r = real(v(vbcbasetrack))
meas ac vbc_track_ohm min r
set vbc_track_ohm = $&vbc_track_ohm
let r = real(v(vbcbasetrack2x))
meas ac vbc_track2x_ohm min r
set vbc_track2x_ohm = $&vbc_track2x_ohm
alter itestvbc0 ac = 0
alter itestvbc50 ac = 0
alter itestvbc100 ac = 0
alter itestbranchvbc ac = 0
alter itestvbcbasetrack ac = 0
alter itestvbcbasetrack2x ac = 0

* vbdiv
alter itestvbdiv0 ac = 1
alter itestvbdiv50 ac = 1
alter itestvbdiv100 ac = 1
ac dec 200 10meg 200g
let r = real(v(vbdiv0))
meas ac vbdiv_0ph_ohm min r
set vbdiv_0ph_ohm = $&vbdiv_0ph_ohm
let r = real(v(vbdiv50))
meas ac vbdiv_50ph_ohm min r
set vbdiv_50ph_ohm = $&vbdiv_50ph_ohm
let r = real(v(vbdiv100))
meas ac vbdiv_100ph_ohm min r
set vbdiv_100ph_ohm = $&vbdiv_100ph_ohm
alter itestvbdiv0 ac = 0
alter itestvbdiv50 ac = 0
alter itestvbdiv100 ac = 0

* vbcomb
alter itestvbcomb0 ac = 1
alter itestvbcomb50 ac = 1
alter itestvbcomb100 ac = 1
ac dec 200 10meg 200g
let r = real(v(vbcomb0))
meas ac vbcomb_0ph_ohm min r
set vbcomb_0ph_ohm = $&vbcomb_0ph_ohm
let r = real(v(vbcomb50))
meas ac vbcomb_50ph_ohm min r
set vbcomb_50ph_ohm = $&vbcomb_50ph_ohm
let r = real(v(vbcomb100))
meas ac vbcomb_100ph_ohm min r
set vbcomb_100ph_ohm = $&vbcomb_100ph_ohm
alter itestvbcomb0 ac = 0
alter itestvbcomb50 ac = 0
alter itestvbcomb100 ac = 0

* least of each node over the wiring and its track, and of everything
* min(x, y) is (x + y - |x - y|)/2
let vbcasc_re_min_ohm = $vbcasc_0ph_ohm
let vbcasc_re_min_ohm = (vbcasc_re_min_ohm + $vbcasc_50ph_ohm - abs(vbcasc_re_min_ohm - $vbcasc_50ph_ohm))/2
let vbcasc_re_min_ohm = (vbcasc_re_min_ohm + $vbcasc_100ph_ohm - abs(vbcasc_re_min_ohm - $vbcasc_100ph_ohm))/2
let vbcasc_re_min_ohm = (vbcasc_re_min_ohm + $vbcasc_track_ohm - abs(vbcasc_re_min_ohm - $vbcasc_track_ohm))/2
let vbcasc_re_min_ohm = (vbcasc_re_min_ohm + $vbcasc_track2x_ohm - abs(vbcasc_re_min_ohm - $vbcasc_track2x_ohm))/2
let vbc_re_min_ohm = $vbc_0ph_ohm
let vbc_re_min_ohm = (vbc_re_min_ohm + $vbc_50ph_ohm - abs(vbc_re_min_ohm - $vbc_50ph_ohm))/2
let vbc_re_min_ohm = (vbc_re_min_ohm + $vbc_100ph_ohm - abs(vbc_re_min_ohm - $vbc_100ph_ohm))/2
let vbc_re_min_ohm = (vbc_re_min_ohm + $vbc_track_ohm - abs(vbc_re_min_ohm - $vbc_track_ohm))/2
let vbc_re_min_ohm = (vbc_re_min_ohm + $vbc_track2x_ohm - abs(vbc_re_min_ohm - $vbc_track2x_ohm))/2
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
