* pi network of known admittance, each port behind a 0 V cut into a 50 ohm load
r1 p1 0 100
r2 p1 p2 200
c2 p1 p2 1p
r3 p2 0 300

vcut1 p1 f1 dc 0 ac 0
rload1 f1 0 50
vcut2 p2 f2 dc 0 ac 0
rload2 f2 0 50
