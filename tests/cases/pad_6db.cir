* 6 dB matched pi pad between two 50 ohm ports
.param p1_ac=0 p2_ac=0 t0_offset=0 out_noisy=1
v1 s1 0 dc 0 ac {p1_ac}
rs1 s1 p1 50 dtemp={t0_offset}
v2 s2 0 dc 0 ac {p2_ac}
rs2 s2 p2 50 noisy={out_noisy}
* pad: shunt 150.48, series 37.35
ra p1 0 150.476
rb p1 p2 37.352
rc p2 0 150.476
