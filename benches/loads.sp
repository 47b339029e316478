* aqc24 blocks that load the bias outputs, wired as in the top level, ports on 50 ohm, trim code 4
* The core's stopper pins (corevbc, corevbcasc) are ports apart from the blocks' bypass ends (vbc,
* vbcasc), so that a testbench can drive a pin alone. Tie each pair for the product wiring. The shared
* base tracks (vbcbase, vbcascbase) are ports too, for a test current.
.subckt loads vcc vbdiv vbcomb vbcasd vbcasc vbc corevbc corevbcasc vbcbase vbcascbase lbypass=0 lfeed=0
+ ltrack=20p
xcore b1 c1 e1 e2 e3 corevbc vbcbase vbcmim na nb b4 b5 e4 e5 c6 c7 x4 x5 corevbcasc vbcascbase vbcascmim rb
+ trim0 trim1 trim2 0 core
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
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 vcc trim2 1k
.ends loads
