* aqc24 blocks that load the bias outputs, wired as in the top level, ports on 50 ohm, trim code 4
* The core's stopper pins (corevbc, corevbcasc) are ports apart from the blocks' bypass ends (vbc,
* vbcasc), so that a testbench can drive a pin alone. Tie each pair for the product wiring. The shared
* base tracks (vbcbase, vbcascbase) are ports too, for a test current.
.subckt loads vcc vbdiv vbcomb vbcasd vbcasc vbc corevbc corevbcasc vbcbase vbcascbase lbypass=0 lfeed=0
+ ltrack=20p
xcore b1 c1 e1 e2 e3 corevbc vbcbase vbcmim na nb b4 b5 e4 e5 c6 c7 x4 x5 corevbcasc vbcascbase vbcascmim rb
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 0 core
xdivider tx na nb vcc 0 vbdiv vbcasd b1 c1 e1 e2 e3 vbc vbcbase vbcmim divider lbypass={lbypass} ltrack={ltrack}
xcombiner na nb rx vcc 0 vbcomb vbcasc b4 b5 e4 e5 c6 c7 vbcascbase vbcascmim combiner lbypass={lbypass}
+ lfeed={lfeed} ltrack={ltrack}
xlneta ant na vcc lnet lshunt=680p wmim=12.5u
xlnetb rb nb vcc lnet lshunt=650p wmim=14.8u
xbleedrb rb 0 0 rppd w=1u l=7.51u b=0
xdecouple1 vcc 0 cap_cmim w=50u l=50u
xdecouple2 vcc 0 cap_cmim w=50u l=50u
xdecouple3 vcc 0 cap_cmim w=50u l=50u
xdecouple4 vcc 0 cap_cmim w=50u l=50u
rtx tx 0 50
rant ant 0 50
rrx rx 0 50
* Code 4 with its gates on vcc, not on the bias block's held level. These benches look at the bias
* nodes, on which the switches' on-resistance has next to no effect.
rgate1 vcc gate1 1k
rgate2 vcc gate2 1k
rgate3 vcc gate3 1k
rgate4 vcc gate4 1k
rgate5 gate5 0 1k
rgate6 gate6 0 1k
rgate7 gate7 0 1k
.ends loads
