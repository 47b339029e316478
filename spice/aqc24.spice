* aqc24 active quasi-circulator, top level
.include coil.spice
.include balun.spice
.include lnet.spice
.include divider.spice
.include combiner.spice

.subckt aqc24 tx ant rx vcc gnd iref trim0 trim1 trim2

xbias iref vcc gnd vbdiv vbcomb vbcasd vbcasc trim0 trim1 trim2
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 bias

* every HBT of the divider and the combiner, and rbal, in one drawn cell
xcore b1 c1 e1 e2 e3 vbc vbcbase vbcmim na nb b4 b5 e4 e5 c6 c7 x4 x5 vbcasc vbcascbase vbcascmim rb
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 gnd core

* TX tone onto both nodes in phase
xdivider tx na nb vcc gnd vbdiv vbcasd b1 c1 e1 e2 e3 vbc vbcbase vbcmim divider

* echo from NA against NB, out to RX
xcombiner na nb rx vcc gnd vbcomb vbcasc b4 b5 e4 e5 c6 c7 vbcascbase vbcascmim combiner

* antenna side
xlneta ant na vcc lnet lshunt=680p wmim=12.5u

* dummy-antenna side: same network, retuned for rbal's capacitance
xlnetb rb nb vcc lnet lshunt=635p wmim=15.7u

* DC bleeds on the outer pins, which float behind their MIMs; 2 kohm costs 0.1 dB
xbleedtx tx gnd gnd rppd w=1u l=7.51u b=0
xbleedant ant gnd gnd rppd w=1u l=7.51u b=0
xbleedrb rb gnd gnd rppd w=1u l=7.51u b=0

* supply decoupling, 4 x 3.8 pF
xdecouple1 vcc gnd cap_cmim w=50u l=50u
xdecouple2 vcc gnd cap_cmim w=50u l=50u
xdecouple3 vcc gnd cap_cmim w=50u l=50u
xdecouple4 vcc gnd cap_cmim w=50u l=50u
.ends aqc24
