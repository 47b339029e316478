v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Balance resistor: Rfix and ten unit branches in thermometer order. gate1 to gate4 switch one unit each,
gate5 to gate7 two each, so codes 0 to 4 step by one unit and 4 to 7 by two} -120 -560 0 0 0.35 0.35 {}
T {Rfix: sets code 0 with every unit open (17.15 mS at tt,
24.125 GHz), wide so that contact spread stays small} 150 -25 0 0 0.22 0.22 {}
T {Runit1..Runit10: 1 um wide like the reference rppd, so each
unit tracks it over process and temperature. 580 ohm, so that a
unit adds 0.77 mS (0.7 of the old equal step) on the drawn core} 800 -25 0 0 0.22 0.22 {}
T {Munit1..Munit10: 5 um, Ron 600 ohm at the held level, so the
switch is 0.51 of its unit. A smaller share would cut the residual
drift but raise the susceptance tilt as (1-s)/s} 780 175 0 0 0.22 0.22 {}
T {Rgate1..Rgate10: 10.5 kohm lets the gate float at RF,
so the level's driver does not load the switch} 680 375 0 0 0.22 0.22 {}
N 0 -440 -20 -440 {lab=rb}
C {iopin.sym} 0 -440 0 0 {name=p1 lab=rb}
C {lab_pin.sym} -20 -440 0 0 {name=l2 sig_type=std_logic lab=rb}
N 0 -400 -20 -400 {lab=gnd}
C {iopin.sym} 0 -400 0 0 {name=p3 lab=gnd}
C {lab_pin.sym} -20 -400 0 0 {name=l4 sig_type=std_logic lab=gnd}
N -100 -360 -80 -360 {lab=gate1}
C {ipin.sym} -100 -360 0 0 {name=p5 lab=gate1}
C {lab_pin.sym} -80 -360 0 1 {name=l6 sig_type=std_logic lab=gate1}
N -100 -320 -80 -320 {lab=gate2}
C {ipin.sym} -100 -320 0 0 {name=p7 lab=gate2}
C {lab_pin.sym} -80 -320 0 1 {name=l8 sig_type=std_logic lab=gate2}
N -100 -280 -80 -280 {lab=gate3}
C {ipin.sym} -100 -280 0 0 {name=p9 lab=gate3}
C {lab_pin.sym} -80 -280 0 1 {name=l10 sig_type=std_logic lab=gate3}
N -100 -240 -80 -240 {lab=gate4}
C {ipin.sym} -100 -240 0 0 {name=p11 lab=gate4}
C {lab_pin.sym} -80 -240 0 1 {name=l12 sig_type=std_logic lab=gate4}
N -100 -200 -80 -200 {lab=gate5}
C {ipin.sym} -100 -200 0 0 {name=p13 lab=gate5}
C {lab_pin.sym} -80 -200 0 1 {name=l14 sig_type=std_logic lab=gate5}
N -100 -160 -80 -160 {lab=gate6}
C {ipin.sym} -100 -160 0 0 {name=p15 lab=gate6}
C {lab_pin.sym} -80 -160 0 1 {name=l16 sig_type=std_logic lab=gate6}
N -100 -120 -80 -120 {lab=gate7}
C {ipin.sym} -100 -120 0 0 {name=p17 lab=gate7}
C {lab_pin.sym} -80 -120 0 1 {name=l18 sig_type=std_logic lab=gate7}
N 0 -30 0 -50 {lab=rb}
N 0 30 0 50 {lab=gnd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rfix
w=8u
l=1.765u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -50 0 0 {name=l19 sig_type=std_logic lab=rb}
C {lab_pin.sym} 0 50 0 0 {name=l20 sig_type=std_logic lab=gnd}
N 650 -30 650 -50 {lab=rb}
N 650 30 650 50 {lab=unit1_drain}
N 650 170 650 150 {lab=unit1_drain}
N 610 200 590 200 {lab=unit1_gate}
N 650 230 650 250 {lab=gnd}
N 650 200 670 200 {lab=gnd}
N 530 370 530 350 {lab=gate1}
N 530 430 530 450 {lab=unit1_gate}
C {sg13g2_pr/rppd.sym} 650 0 0 0 {name=Runit1
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 650 -50 0 0 {name=l21 sig_type=std_logic lab=rb}
C {lab_pin.sym} 650 50 0 0 {name=l22 sig_type=std_logic lab=unit1_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 630 200 0 0 {name=Munit1
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 650 150 0 0 {name=l23 sig_type=std_logic lab=unit1_drain}
C {lab_pin.sym} 590 200 0 0 {name=l24 sig_type=std_logic lab=unit1_gate}
C {lab_pin.sym} 650 250 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 670 200 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 530 400 0 0 {name=Rgate1
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 530 350 0 0 {name=l27 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 530 450 0 0 {name=l28 sig_type=std_logic lab=unit1_gate}
N 1300 -30 1300 -50 {lab=rb}
N 1300 30 1300 50 {lab=unit2_drain}
N 1300 170 1300 150 {lab=unit2_drain}
N 1260 200 1240 200 {lab=unit2_gate}
N 1300 230 1300 250 {lab=gnd}
N 1300 200 1320 200 {lab=gnd}
N 1180 370 1180 350 {lab=gate2}
N 1180 430 1180 450 {lab=unit2_gate}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=Runit2
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -50 0 0 {name=l29 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1300 50 0 0 {name=l30 sig_type=std_logic lab=unit2_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 200 0 0 {name=Munit2
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1300 150 0 0 {name=l31 sig_type=std_logic lab=unit2_drain}
C {lab_pin.sym} 1240 200 0 0 {name=l32 sig_type=std_logic lab=unit2_gate}
C {lab_pin.sym} 1300 250 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 200 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1180 400 0 0 {name=Rgate2
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1180 350 0 0 {name=l35 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 1180 450 0 0 {name=l36 sig_type=std_logic lab=unit2_gate}
N 1950 -30 1950 -50 {lab=rb}
N 1950 30 1950 50 {lab=unit3_drain}
N 1950 170 1950 150 {lab=unit3_drain}
N 1910 200 1890 200 {lab=unit3_gate}
N 1950 230 1950 250 {lab=gnd}
N 1950 200 1970 200 {lab=gnd}
N 1830 370 1830 350 {lab=gate3}
N 1830 430 1830 450 {lab=unit3_gate}
C {sg13g2_pr/rppd.sym} 1950 0 0 0 {name=Runit3
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1950 -50 0 0 {name=l37 sig_type=std_logic lab=rb}
C {lab_pin.sym} 1950 50 0 0 {name=l38 sig_type=std_logic lab=unit3_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 1930 200 0 0 {name=Munit3
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1950 150 0 0 {name=l39 sig_type=std_logic lab=unit3_drain}
C {lab_pin.sym} 1890 200 0 0 {name=l40 sig_type=std_logic lab=unit3_gate}
C {lab_pin.sym} 1950 250 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1970 200 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1830 400 0 0 {name=Rgate3
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1830 350 0 0 {name=l43 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1830 450 0 0 {name=l44 sig_type=std_logic lab=unit3_gate}
N 2600 -30 2600 -50 {lab=rb}
N 2600 30 2600 50 {lab=unit4_drain}
N 2600 170 2600 150 {lab=unit4_drain}
N 2560 200 2540 200 {lab=unit4_gate}
N 2600 230 2600 250 {lab=gnd}
N 2600 200 2620 200 {lab=gnd}
N 2480 370 2480 350 {lab=gate4}
N 2480 430 2480 450 {lab=unit4_gate}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=Runit4
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -50 0 0 {name=l45 sig_type=std_logic lab=rb}
C {lab_pin.sym} 2600 50 0 0 {name=l46 sig_type=std_logic lab=unit4_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 200 0 0 {name=Munit4
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2600 150 0 0 {name=l47 sig_type=std_logic lab=unit4_drain}
C {lab_pin.sym} 2540 200 0 0 {name=l48 sig_type=std_logic lab=unit4_gate}
C {lab_pin.sym} 2600 250 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 200 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2480 400 0 0 {name=Rgate4
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2480 350 0 0 {name=l51 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 2480 450 0 0 {name=l52 sig_type=std_logic lab=unit4_gate}
N 3250 -30 3250 -50 {lab=rb}
N 3250 30 3250 50 {lab=unit5_drain}
N 3250 170 3250 150 {lab=unit5_drain}
N 3210 200 3190 200 {lab=unit5_gate}
N 3250 230 3250 250 {lab=gnd}
N 3250 200 3270 200 {lab=gnd}
N 3130 370 3130 350 {lab=gate5}
N 3130 430 3130 450 {lab=unit5_gate}
C {sg13g2_pr/rppd.sym} 3250 0 0 0 {name=Runit5
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3250 -50 0 0 {name=l53 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3250 50 0 0 {name=l54 sig_type=std_logic lab=unit5_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 3230 200 0 0 {name=Munit5
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 3250 150 0 0 {name=l55 sig_type=std_logic lab=unit5_drain}
C {lab_pin.sym} 3190 200 0 0 {name=l56 sig_type=std_logic lab=unit5_gate}
C {lab_pin.sym} 3250 250 0 0 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3270 200 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3130 400 0 0 {name=Rgate5
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3130 350 0 0 {name=l59 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 3130 450 0 0 {name=l60 sig_type=std_logic lab=unit5_gate}
N 3900 -30 3900 -50 {lab=rb}
N 3900 30 3900 50 {lab=unit6_drain}
N 3900 170 3900 150 {lab=unit6_drain}
N 3860 200 3840 200 {lab=unit6_gate}
N 3900 230 3900 250 {lab=gnd}
N 3900 200 3920 200 {lab=gnd}
N 3780 370 3780 350 {lab=gate5}
N 3780 430 3780 450 {lab=unit6_gate}
C {sg13g2_pr/rppd.sym} 3900 0 0 0 {name=Runit6
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3900 -50 0 0 {name=l61 sig_type=std_logic lab=rb}
C {lab_pin.sym} 3900 50 0 0 {name=l62 sig_type=std_logic lab=unit6_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 3880 200 0 0 {name=Munit6
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 3900 150 0 0 {name=l63 sig_type=std_logic lab=unit6_drain}
C {lab_pin.sym} 3840 200 0 0 {name=l64 sig_type=std_logic lab=unit6_gate}
C {lab_pin.sym} 3900 250 0 0 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3920 200 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3780 400 0 0 {name=Rgate6
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3780 350 0 0 {name=l67 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 3780 450 0 0 {name=l68 sig_type=std_logic lab=unit6_gate}
N 4550 -30 4550 -50 {lab=rb}
N 4550 30 4550 50 {lab=unit7_drain}
N 4550 170 4550 150 {lab=unit7_drain}
N 4510 200 4490 200 {lab=unit7_gate}
N 4550 230 4550 250 {lab=gnd}
N 4550 200 4570 200 {lab=gnd}
N 4430 370 4430 350 {lab=gate6}
N 4430 430 4430 450 {lab=unit7_gate}
C {sg13g2_pr/rppd.sym} 4550 0 0 0 {name=Runit7
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4550 -50 0 0 {name=l69 sig_type=std_logic lab=rb}
C {lab_pin.sym} 4550 50 0 0 {name=l70 sig_type=std_logic lab=unit7_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 4530 200 0 0 {name=Munit7
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 4550 150 0 0 {name=l71 sig_type=std_logic lab=unit7_drain}
C {lab_pin.sym} 4490 200 0 0 {name=l72 sig_type=std_logic lab=unit7_gate}
C {lab_pin.sym} 4550 250 0 0 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4570 200 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4430 400 0 0 {name=Rgate7
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4430 350 0 0 {name=l75 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 4430 450 0 0 {name=l76 sig_type=std_logic lab=unit7_gate}
N 5200 -30 5200 -50 {lab=rb}
N 5200 30 5200 50 {lab=unit8_drain}
N 5200 170 5200 150 {lab=unit8_drain}
N 5160 200 5140 200 {lab=unit8_gate}
N 5200 230 5200 250 {lab=gnd}
N 5200 200 5220 200 {lab=gnd}
N 5080 370 5080 350 {lab=gate6}
N 5080 430 5080 450 {lab=unit8_gate}
C {sg13g2_pr/rppd.sym} 5200 0 0 0 {name=Runit8
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5200 -50 0 0 {name=l77 sig_type=std_logic lab=rb}
C {lab_pin.sym} 5200 50 0 0 {name=l78 sig_type=std_logic lab=unit8_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 5180 200 0 0 {name=Munit8
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 5200 150 0 0 {name=l79 sig_type=std_logic lab=unit8_drain}
C {lab_pin.sym} 5140 200 0 0 {name=l80 sig_type=std_logic lab=unit8_gate}
C {lab_pin.sym} 5200 250 0 0 {name=l81 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5220 200 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 5080 400 0 0 {name=Rgate8
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5080 350 0 0 {name=l83 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 5080 450 0 0 {name=l84 sig_type=std_logic lab=unit8_gate}
N 5850 -30 5850 -50 {lab=rb}
N 5850 30 5850 50 {lab=unit9_drain}
N 5850 170 5850 150 {lab=unit9_drain}
N 5810 200 5790 200 {lab=unit9_gate}
N 5850 230 5850 250 {lab=gnd}
N 5850 200 5870 200 {lab=gnd}
N 5730 370 5730 350 {lab=gate7}
N 5730 430 5730 450 {lab=unit9_gate}
C {sg13g2_pr/rppd.sym} 5850 0 0 0 {name=Runit9
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5850 -50 0 0 {name=l85 sig_type=std_logic lab=rb}
C {lab_pin.sym} 5850 50 0 0 {name=l86 sig_type=std_logic lab=unit9_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 5830 200 0 0 {name=Munit9
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 5850 150 0 0 {name=l87 sig_type=std_logic lab=unit9_drain}
C {lab_pin.sym} 5790 200 0 0 {name=l88 sig_type=std_logic lab=unit9_gate}
C {lab_pin.sym} 5850 250 0 0 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5870 200 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 5730 400 0 0 {name=Rgate9
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5730 350 0 0 {name=l91 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 5730 450 0 0 {name=l92 sig_type=std_logic lab=unit9_gate}
N 6500 -30 6500 -50 {lab=rb}
N 6500 30 6500 50 {lab=unit10_drain}
N 6500 170 6500 150 {lab=unit10_drain}
N 6460 200 6440 200 {lab=unit10_gate}
N 6500 230 6500 250 {lab=gnd}
N 6500 200 6520 200 {lab=gnd}
N 6380 370 6380 350 {lab=gate7}
N 6380 430 6380 450 {lab=unit10_gate}
C {sg13g2_pr/rppd.sym} 6500 0 0 0 {name=Runit10
w=1u
l=1.98u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6500 -50 0 0 {name=l93 sig_type=std_logic lab=rb}
C {lab_pin.sym} 6500 50 0 0 {name=l94 sig_type=std_logic lab=unit10_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 6480 200 0 0 {name=Munit10
w=5u
l=0.45u
ng=2
m=1
as=1.7p
ad=0.95p
ps=11.36u
pd=5.76u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 6500 150 0 0 {name=l95 sig_type=std_logic lab=unit10_drain}
C {lab_pin.sym} 6440 200 0 0 {name=l96 sig_type=std_logic lab=unit10_gate}
C {lab_pin.sym} 6500 250 0 0 {name=l97 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6520 200 0 1 {name=l98 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 6380 400 0 0 {name=Rgate10
w=0.5u
l=20u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6380 350 0 0 {name=l99 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 6380 450 0 0 {name=l100 sig_type=std_logic lab=unit10_gate}
