* aqc24 core: the HBTs of the divider and the combiner, and rbal
.subckt core b1 c1 e1 e2 e3 vbc vbcbase vbcmim na nb b4 b5 e4 e5 c6 c7 x4 x5 vbcasc vbcascbase vbcascmim rb
+ trim0 trim1 trim2 gnd
xdiv b1 c1 e1 e2 e3 vbc vbcbase vbcmim na nb gnd div_hbt
xcomb b4 b5 e4 e5 c6 c7 vbcasc gnd x4 x5 vbcascbase vbcascmim comb_hbt
xrbal rb gnd trim0 trim1 trim2 rbal
.ends core
