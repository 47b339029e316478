v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nx=10, fixed with the bias ratio.} -60 340 0 0 0.25 0.25 {}
T {About 15 mA peak at the tone,} -60 360 0 0 0.25 0.25 {}
T {under 3 mA per Nx.} -60 380 0 0 0.25 0.25 {}
T {Four Nx=1 instances a side, so the} -420 60 0 0 0.25 0.25 {}
T {area draws average down to 5 %.} -420 80 0 0 0.25 0.25 {}
T {Nx=1 keeps na and nb near 12 fF.} -420 100 0 0 0.25 0.25 {}
T {About 2 mA peak each at the tone.} -420 120 0 0 0.25 0.25 {}
T {Same as Q2. Q2 and Q3 are matched.} 20 60 0 0 0.25 0.25 {}
C {ipin.sym} -700 -200 0 0 {name=p_b1 lab=b1}
C {iopin.sym} -700 -160 0 0 {name=p_c1 lab=c1}
C {iopin.sym} -700 -120 0 0 {name=p_e1 lab=e1}
C {iopin.sym} -700 -80 0 0 {name=p_e2 lab=e2}
C {iopin.sym} -700 -40 0 0 {name=p_e3 lab=e3}
C {ipin.sym} -700 0 0 0 {name=p_vbc lab=vbc}
C {iopin.sym} -700 160 0 0 {name=p_vbcbase lab=vbcbase}
C {iopin.sym} -700 200 0 0 {name=p_vbcmim lab=vbcmim}
C {opin.sym} -700 40 0 0 {name=p_na lab=na}
C {opin.sym} -700 80 0 0 {name=p_nb lab=nb}
C {iopin.sym} -700 120 0 0 {name=p_gnd lab=gnd}
C {sg13g2_pr/npn13G2.sym} -300 0 0 0 {name=Q2[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -280 -30 0 1 {name=l1 sig_type=std_logic lab=na}
C {lab_pin.sym} -320 0 0 0 {name=l2 sig_type=std_logic lab=vbcbase}
C {lab_pin.sym} -280 30 0 1 {name=l3 sig_type=std_logic lab=e2}
C {lab_pin.sym} -280 0 0 1 {name=l4 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=Q3[3:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -30 0 1 {name=l5 sig_type=std_logic lab=nb}
C {lab_pin.sym} 80 0 0 0 {name=l6 sig_type=std_logic lab=vbcbase}
C {lab_pin.sym} 120 30 0 1 {name=l7 sig_type=std_logic lab=e3}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} -100 300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} -80 270 0 1 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} -120 300 0 0 {name=l10 sig_type=std_logic lab=b1}
C {lab_pin.sym} -80 330 0 1 {name=l11 sig_type=std_logic lab=e1}
C {lab_pin.sym} -80 300 0 1 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=Cbase
model=cap_cmim
w=25.77e-6
l=25.77e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 400 -30 0 0 {name=l13 sig_type=std_logic lab=vbcmim}
C {lab_pin.sym} 400 30 0 0 {name=l14 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=Rstop
w=4e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -230 0 0 {name=l15 sig_type=std_logic lab=vbc}
C {lab_pin.sym} 400 -170 0 0 {name=l16 sig_type=std_logic lab=vbcbase}
T {Cbase: 1 pF on the shared base track, its} 460 -20 0 0 0.25 0.25 {}
T {plate joined to the track one level up} 460 0 0 0 0.25 0.25 {}
T {Rstop: 50 ohm from the track to Cb} 460 -220 0 0 0.25 0.25 {}
