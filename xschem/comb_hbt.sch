v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=b4}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=b5}
C {iopin.sym} -500 -220 0 0 {name=p3 lab=e4}
C {iopin.sym} -500 -180 0 0 {name=p4 lab=e5}
C {opin.sym} -500 -140 0 0 {name=p5 lab=c6}
C {opin.sym} -500 -100 0 0 {name=p6 lab=c7}
C {ipin.sym} -500 -60 0 0 {name=p7 lab=vbcasc}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=gnd}
C {iopin.sym} -500 20 0 0 {name=p9 lab=x4}
C {iopin.sym} -500 60 0 0 {name=p10 lab=x5}
C {iopin.sym} -500 100 0 0 {name=p11 lab=vbcascbase}
C {iopin.sym} -500 140 0 0 {name=p12 lab=vbcascmim}
C {sg13g2_pr/npn13G2.sym} -100 100 0 0 {name=Q4[39:0]
model=npn13G2
spiceprefix=X
Nx=1}
N -80 70 -80 40 {lab=x4}
C {lab_pin.sym} -80 40 0 0 {name=l1 lab=x4}
N -120 100 -160 100 {lab=b4}
C {lab_pin.sym} -160 100 0 1 {name=l2 lab=b4}
N -80 130 -80 160 {lab=e4}
C {lab_pin.sym} -80 160 0 0 {name=l3 lab=e4}
N -80 100 -40 100 {lab=gnd}
C {lab_pin.sym} -40 100 0 0 {name=l4 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 100 0 1 {name=Q5[39:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 80 70 80 40 {lab=x5}
C {lab_pin.sym} 80 40 0 1 {name=l5 lab=x5}
N 120 100 160 100 {lab=b5}
C {lab_pin.sym} 160 100 0 0 {name=l6 lab=b5}
N 80 130 80 160 {lab=e5}
C {lab_pin.sym} 80 160 0 1 {name=l7 lab=e5}
N 80 100 40 100 {lab=gnd}
C {lab_pin.sym} 40 100 0 1 {name=l8 lab=gnd}
C {sg13g2_pr/npn13G2.sym} -100 -100 0 0 {name=Q6[19:0]
model=npn13G2
spiceprefix=X
Nx=1}
N -80 -130 -80 -160 {lab=c6}
C {lab_pin.sym} -80 -160 0 0 {name=l9 lab=c6}
N -120 -100 -160 -100 {lab=vbcascbase}
C {lab_pin.sym} -160 -100 0 1 {name=l10 lab=vbcascbase}
N -80 -70 -80 -40 {lab=x4}
C {lab_pin.sym} -80 -40 0 0 {name=l11 lab=x4}
N -80 -100 -40 -100 {lab=gnd}
C {lab_pin.sym} -40 -100 0 0 {name=l12 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 -100 0 1 {name=Q7[19:0]
model=npn13G2
spiceprefix=X
Nx=1}
N 80 -130 80 -160 {lab=c7}
C {lab_pin.sym} 80 -160 0 1 {name=l13 lab=c7}
N 120 -100 160 -100 {lab=vbcascbase}
C {lab_pin.sym} 160 -100 0 0 {name=l14 lab=vbcascbase}
N 80 -70 80 -40 {lab=x5}
C {lab_pin.sym} 80 -40 0 1 {name=l15 lab=x5}
N 80 -100 40 -100 {lab=gnd}
C {lab_pin.sym} 40 -100 0 1 {name=l16 lab=gnd}
T {40 x Nx=1 at 3.5 mA:
sets the 40 ohm input. Each instance
draws its own area (sigma 10 %),
so forty average it to 1.6 %} -330 150 0 0 0.25 0.25 {}
T {as Q4, mirrored} 160 150 0 0 0.25 0.25 {}
T {20 x Nx=1 at 3.5 mA:
fT near 150 GHz, less
capacitance on the balun,
twenty to average area mismatch} -330 -60 0 0 0.25 0.25 {}
T {as Q6, mirrored} 160 -60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 400 -100 0 0 {name=Cbase
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -130 0 0 {name=l17 lab=vbcascmim}
C {lab_pin.sym} 400 -70 0 0 {name=l18 lab=damp}
C {sg13g2_pr/rppd.sym} 400 100 0 0 {name=Rdamp
w=40e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 70 0 0 {name=l21 lab=damp}
C {lab_pin.sym} 400 130 0 0 {name=l22 lab=gnd}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=Rstop
w=4e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -330 0 0 {name=l19 lab=vbcasc}
C {lab_pin.sym} 400 -270 0 0 {name=l20 lab=vbcascbase}
T {Cbase: 0.6 pF on the shared base track,
its plate joined to the track one level up} 460 -120 0 0 0.25 0.25 {}
T {Rdamp: 5 ohm in the MIM's leg. The bases alone
reach -100 mS near 42 GHz, which the leg's own
resistance must beat with the track's inductance} 460 80 0 0 0.25 0.25 {}
T {Rstop: 50 ohm from the track to xccas} 460 -320 0 0 0.25 0.25 {}
