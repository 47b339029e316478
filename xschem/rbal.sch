v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Balance resistor: 60 ohm at code 0 to 40 ohm at code 7 in equal conductance steps (trim2 is the MSB)} -120 -500 0 0 0.35 0.35 {}
T {Rfix: 60 ohm with every switch open, wide so
that contact spread stays small} 150 -25 0 0 0.22 0.22 {}
T {Rbit0: rhigh, so that its negative TC cancels
the switch's; with Mbit0 on the branch adds 1
conductance step of 1.13 mS} 800 -25 0 0 0.22 0.22 {}
T {Mbit0: 2 fingers of 2.68 um, Ron is 0.37
of the branch, where its +4600 ppm/K
meets rhigh's -2300 ppm/K} 780 175 0 0 0.22 0.22 {}
T {Rgate0: 10.5 kohm lets the gate float at RF,
so the trim driver does not load the switch} 680 375 0 0 0.22 0.22 {}
T {Rbit1: rhigh, so that its negative TC cancels
the switch's; with Mbit1 on the branch adds 2
conductance steps of 1.13 mS} 1450 -25 0 0 0.22 0.22 {}
T {Mbit1: 4 fingers of 2.68 um, Ron is 0.37
of the branch, where its +4600 ppm/K
meets rhigh's -2300 ppm/K} 1430 175 0 0 0.22 0.22 {}
T {Rgate1: 10.5 kohm lets the gate float at RF,
so the trim driver does not load the switch} 1330 375 0 0 0.22 0.22 {}
T {Rbit2: rhigh, so that its negative TC cancels
the switch's; with Mbit2 on the branch adds 4
conductance steps of 1.13 mS} 2100 -25 0 0 0.22 0.22 {}
T {Mbit2: 8 fingers of 2.68 um, Ron is 0.37
of the branch, where its +4600 ppm/K
meets rhigh's -2300 ppm/K} 2080 175 0 0 0.22 0.22 {}
T {Rgate2: 10.5 kohm lets the gate float at RF,
so the trim driver does not load the switch} 1980 375 0 0 0.22 0.22 {}
N 0 -400 -20 -400 {lab=rb}
N 0 -360 -20 -360 {lab=gnd}
N -100 -300 -80 -300 {lab=trim0}
N -100 -260 -80 -260 {lab=trim1}
N -100 -220 -80 -220 {lab=trim2}
N 0 -30 0 -50 {lab=rb}
N 0 30 0 50 {lab=gnd}
N 650 -30 650 -50 {lab=rb}
N 650 30 650 50 {lab=bit0_drain}
N 650 170 650 150 {lab=bit0_drain}
N 610 200 590 200 {lab=bit0_gate}
N 650 230 650 250 {lab=gnd}
N 650 200 670 200 {lab=gnd}
N 530 370 530 350 {lab=trim0}
N 530 430 530 450 {lab=bit0_gate}
N 1300 -30 1300 -50 {lab=rb}
N 1300 30 1300 50 {lab=bit1_drain}
N 1300 170 1300 150 {lab=bit1_drain}
N 1260 200 1240 200 {lab=bit1_gate}
N 1300 230 1300 250 {lab=gnd}
N 1300 200 1320 200 {lab=gnd}
N 1180 370 1180 350 {lab=trim1}
N 1180 430 1180 450 {lab=bit1_gate}
N 1950 -30 1950 -50 {lab=rb}
N 1950 30 1950 50 {lab=bit2_drain}
N 1950 170 1950 150 {lab=bit2_drain}
N 1910 200 1890 200 {lab=bit2_gate}
N 1950 230 1950 250 {lab=gnd}
N 1950 200 1970 200 {lab=gnd}
N 1830 370 1830 350 {lab=trim2}
N 1830 430 1830 450 {lab=bit2_gate}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=rb}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=rb}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=gnd}
C {lab_pin.sym} -20 -360 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {ipin.sym} -100 -300 0 0 {name=p5 lab=trim0}
C {lab_pin.sym} -80 -300 0 1 {name=l6 sig_type=std_logic lab=trim0}
C {ipin.sym} -100 -260 0 0 {name=p7 lab=trim1}
C {lab_pin.sym} -80 -260 0 1 {name=l8 sig_type=std_logic lab=trim1}
C {ipin.sym} -100 -220 0 0 {name=p9 lab=trim2}
C {lab_pin.sym} -80 -220 0 1 {name=l10 sig_type=std_logic lab=trim2}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rfix
w=8u
l=1.625u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -50 0 0 {name=l11 sig_type=std_logic lab=rb}
C {lab_pin.sym} 0 50 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rhigh.sym} 650 0 0 0 {name=Rbit0
w=2u
l=0.62u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 650 -50 0 0 {name=l13 sig_type=std_logic lab=rb}
C {lab_pin.sym} 650 50 0 0 {name=l14 sig_type=std_logic lab=bit0_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 630 200 0 0 {name=Mbit0
w=5.36u
l=0.45u
ng=2
m=1
as=1.8224p
ad=1.0184p
ps=12.0800u
pd=6.1200u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 650 150 0 0 {name=l15 sig_type=std_logic lab=bit0_drain}
C {lab_pin.sym} 590 200 0 0 {name=l16 sig_type=std_logic lab=bit0_gate}
C {lab_pin.sym} 650 250 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 670 200 0 1 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 530 400 0 0 {name=Rgate0
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 530 350 0 0 {name=l19 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 530 450 0 0 {name=l20 sig_type=std_logic lab=bit0_gate}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=Rbit1
w=4u
l=0.62u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -50 0 0 {name=l21 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1300 50 0 0 {name=l22 sig_type=std_logic lab=bit1_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=Mbit1
w=10.72u
l=0.45u
ng=4
m=1
as=2.8408p
ad=2.0368p
ps=18.2000u
pd=12.2400u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1300 150 0 0 {name=l23 sig_type=std_logic lab=bit1_drain}
C {lab_pin.sym} 1240 200 0 0 {name=l24 sig_type=std_logic lab=bit1_gate}
C {lab_pin.sym} 1300 250 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 200 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1180 400 0 0 {name=Rgate1
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 350 0 0 {name=l27 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1180 450 0 0 {name=l28 sig_type=std_logic lab=bit1_gate}
C {sg13g2_pr/rhigh.sym} 1950 0 0 0 {name=Rbit2
w=8u
l=0.62u
model=rhigh
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 -50 0 0 {name=l29 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1950 50 0 0 {name=l30 sig_type=std_logic lab=bit2_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 200 0 0 {name=Mbit2
w=21.44u
l=0.45u
ng=8
m=1
as=4.8776p
ad=4.0736p
ps=30.4400u
pd=24.4800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1950 150 0 0 {name=l31 sig_type=std_logic lab=bit2_drain}
C {lab_pin.sym} 1890 200 0 0 {name=l32 sig_type=std_logic lab=bit2_gate}
C {lab_pin.sym} 1950 250 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1970 200 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1830 400 0 0 {name=Rgate2
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1830 350 0 0 {name=l35 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1830 450 0 0 {name=l36 sig_type=std_logic lab=bit2_gate}
