* three-port with a transconductance from port 1 to port 3, each port behind a 0 V cut
r1 p1 0 100
r12 p1 p2 200
r2 p2 0 300
c23 p2 p3 0.5p
r3 p3 0 400
gm p3 0 p1 0 20m

vcut1 p1 f1 dc 0 ac 0
rload1 f1 0 50
vcut2 p2 f2 dc 0 ac 0
rload2 f2 0 50
vcut3 p3 f3 dc 0 ac 0
rload3 f3 0 50
