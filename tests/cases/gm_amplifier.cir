* unilateral transconductor between two 50 ohm ports, S21 = -2 and S12 = 0
.param p1_ac=0 p2_ac=0
v1 s1 0 dc 0 ac {p1_ac}
rs1 s1 p1 50
v2 s2 0 dc 0 ac {p2_ac}
rs2 s2 p2 50
rin p1 0 50
rout p2 0 50
g1 p2 0 p1 0 0.08
