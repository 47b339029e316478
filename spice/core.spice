* aqc24 core: the HBTs of the divider and the combiner, and rbal
.subckt core b1 c1 e1 e2 e3 vbc vbcbase vbcmim na nb b4 b5 e4 e5 c6 c7 x4 x5 vbcasc vbcascbase vbcascmim rb
+ gate1 gate2 gate3 gate4 gate5 gate6 gate7 gnd
xdiv b1 c1 e1 e2 e3 vbc vbcbase vbcmim na nb gnd div_hbt
xcomb b4 b5 e4 e5 c6 c7 vbcasc gnd x4 x5 vbcascbase vbcascmim comb_hbt
xrbal rb gnd gate1 gate2 gate3 gate4 gate5 gate6 gate7 rbal
.ends core
