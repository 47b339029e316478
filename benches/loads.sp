* aqc24 blocks that load the bias outputs, wired as in the top level, ports on 50 ohm, trim code 4
* The core's base pins (corevbc, corevbcasc) are ports apart from the blocks' ends (vbc, vbcascbase),
* so that a testbench can drive a pin alone. Tie each pair for the product wiring.
.subckt loads vcc vbdiv vbcomb vbcasd vbcasc vbc vbcascbase corevbc corevbcasc lbypass=0 lfeed=0
xcore b1 c1 e1 e2 e3 corevbc na nb b4 b5 e4 e5 c6 c7 x4 x5 corevbcasc rb trim0 trim1 trim2 0 core
xdivider tx na nb vcc 0 vbdiv vbcasd b1 c1 e1 e2 e3 vbc divider lbypass={lbypass}
xcombiner na nb rx vcc 0 vbcomb vbcasc b4 b5 e4 e5 c6 c7 vbcascbase combiner lbypass={lbypass} lfeed={lfeed}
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
