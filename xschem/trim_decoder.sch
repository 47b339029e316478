v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim decoder: code = 4 trim2 + 2 trim1 + trim0, and gate k is at the level for code k and up} -400 -1100 0 0 0.4 0.4 {}
T {Each output inverter runs from the level, so a gate sits at the level or at gnd. Its PMOS sees
vcc less the level on its gate when off, and its bulk is on the level. The logic is
inverters and NAND gates only, so that no node between series PMOS floats with every trim high.} -400 -1040 0 0 0.25 0.25 {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=trim0}
C {lab_pin.sym} -380 -900 0 1 {name=l1 sig_type=std_logic lab=trim0}
C {ipin.sym} -400 -860 0 0 {name=p2 lab=trim1}
C {lab_pin.sym} -380 -860 0 1 {name=l2 sig_type=std_logic lab=trim1}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=trim2}
C {lab_pin.sym} -380 -820 0 1 {name=l3 sig_type=std_logic lab=trim2}
C {iopin.sym} -400 -780 0 0 {name=p4 lab=level}
C {lab_pin.sym} -420 -780 0 0 {name=l4 sig_type=std_logic lab=level}
C {iopin.sym} -400 -740 0 0 {name=p5 lab=vcc}
C {lab_pin.sym} -420 -740 0 0 {name=l5 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 -700 0 0 {name=p6 lab=gnd}
C {lab_pin.sym} -420 -700 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {opin.sym} -400 -660 0 0 {name=p7 lab=gate1}
C {lab_pin.sym} -420 -660 0 0 {name=l7 sig_type=std_logic lab=gate1}
C {opin.sym} -400 -620 0 0 {name=p8 lab=gate2}
C {lab_pin.sym} -420 -620 0 0 {name=l8 sig_type=std_logic lab=gate2}
C {opin.sym} -400 -580 0 0 {name=p9 lab=gate3}
C {lab_pin.sym} -420 -580 0 0 {name=l9 sig_type=std_logic lab=gate3}
C {opin.sym} -400 -540 0 0 {name=p10 lab=gate4}
C {lab_pin.sym} -420 -540 0 0 {name=l10 sig_type=std_logic lab=gate4}
C {opin.sym} -400 -500 0 0 {name=p11 lab=gate5}
C {lab_pin.sym} -420 -500 0 0 {name=l11 sig_type=std_logic lab=gate5}
C {opin.sym} -400 -460 0 0 {name=p12 lab=gate6}
C {lab_pin.sym} -420 -460 0 0 {name=l12 sig_type=std_logic lab=gate6}
C {opin.sym} -400 -420 0 0 {name=p13 lab=gate7}
C {lab_pin.sym} -420 -420 0 0 {name=l13 sig_type=std_logic lab=gate7}
T {trim0_low: not trim0} -60 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=Mup_trim0_low_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 -530 20 -550 {lab=vcc}
C {lab_pin.sym} 20 -550 0 0 {name=l14 sig_type=std_logic lab=vcc}
N -20 -500 -40 -500 {lab=trim0}
C {lab_pin.sym} -40 -500 0 0 {name=l15 sig_type=std_logic lab=trim0}
N 20 -470 20 -450 {lab=trim0_low}
C {lab_pin.sym} 20 -450 0 0 {name=l16 sig_type=std_logic lab=trim0_low}
N 20 -500 40 -500 {lab=vcc}
C {lab_pin.sym} 40 -500 0 1 {name=l17 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -500 0 0 {name=Mdown_trim0_low_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 320 -530 320 -550 {lab=trim0_low}
C {lab_pin.sym} 320 -550 0 0 {name=l18 sig_type=std_logic lab=trim0_low}
N 280 -500 260 -500 {lab=trim0}
C {lab_pin.sym} 260 -500 0 0 {name=l19 sig_type=std_logic lab=trim0}
N 320 -470 320 -450 {lab=gnd}
C {lab_pin.sym} 320 -450 0 0 {name=l20 sig_type=std_logic lab=gnd}
N 320 -500 340 -500 {lab=gnd}
C {lab_pin.sym} 340 -500 0 1 {name=l21 sig_type=std_logic lab=gnd}
T {trim1_low: not trim1} 740 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -500 0 0 {name=Mup_trim1_low_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 820 -530 820 -550 {lab=vcc}
C {lab_pin.sym} 820 -550 0 0 {name=l22 sig_type=std_logic lab=vcc}
N 780 -500 760 -500 {lab=trim1}
C {lab_pin.sym} 760 -500 0 0 {name=l23 sig_type=std_logic lab=trim1}
N 820 -470 820 -450 {lab=trim1_low}
C {lab_pin.sym} 820 -450 0 0 {name=l24 sig_type=std_logic lab=trim1_low}
N 820 -500 840 -500 {lab=vcc}
C {lab_pin.sym} 840 -500 0 1 {name=l25 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -500 0 0 {name=Mdown_trim1_low_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1120 -530 1120 -550 {lab=trim1_low}
C {lab_pin.sym} 1120 -550 0 0 {name=l26 sig_type=std_logic lab=trim1_low}
N 1080 -500 1060 -500 {lab=trim1}
C {lab_pin.sym} 1060 -500 0 0 {name=l27 sig_type=std_logic lab=trim1}
N 1120 -470 1120 -450 {lab=gnd}
C {lab_pin.sym} 1120 -450 0 0 {name=l28 sig_type=std_logic lab=gnd}
N 1120 -500 1140 -500 {lab=gnd}
C {lab_pin.sym} 1140 -500 0 1 {name=l29 sig_type=std_logic lab=gnd}
T {trim2_low: not trim2} 1540 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=Mup_trim2_low_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 -530 1620 -550 {lab=vcc}
C {lab_pin.sym} 1620 -550 0 0 {name=l30 sig_type=std_logic lab=vcc}
N 1580 -500 1560 -500 {lab=trim2}
C {lab_pin.sym} 1560 -500 0 0 {name=l31 sig_type=std_logic lab=trim2}
N 1620 -470 1620 -450 {lab=trim2_low}
C {lab_pin.sym} 1620 -450 0 0 {name=l32 sig_type=std_logic lab=trim2_low}
N 1620 -500 1640 -500 {lab=vcc}
C {lab_pin.sym} 1640 -500 0 1 {name=l33 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -500 0 0 {name=Mdown_trim2_low_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1920 -530 1920 -550 {lab=trim2_low}
C {lab_pin.sym} 1920 -550 0 0 {name=l34 sig_type=std_logic lab=trim2_low}
N 1880 -500 1860 -500 {lab=trim2}
C {lab_pin.sym} 1860 -500 0 0 {name=l35 sig_type=std_logic lab=trim2}
N 1920 -470 1920 -450 {lab=gnd}
C {lab_pin.sym} 1920 -450 0 0 {name=l36 sig_type=std_logic lab=gnd}
N 1920 -500 1940 -500 {lab=gnd}
C {lab_pin.sym} 1940 -500 0 1 {name=l37 sig_type=std_logic lab=gnd}
T {above1: trim0 or trim1 or trim2} 2340 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=Mup_above1_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 -530 2420 -550 {lab=vcc}
C {lab_pin.sym} 2420 -550 0 0 {name=l38 sig_type=std_logic lab=vcc}
N 2380 -500 2360 -500 {lab=trim2_low}
C {lab_pin.sym} 2360 -500 0 0 {name=l39 sig_type=std_logic lab=trim2_low}
N 2420 -470 2420 -450 {lab=above1}
C {lab_pin.sym} 2420 -450 0 0 {name=l40 sig_type=std_logic lab=above1}
N 2420 -500 2440 -500 {lab=vcc}
C {lab_pin.sym} 2440 -500 0 1 {name=l41 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -240 0 0 {name=Mup_above1_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 -270 2420 -290 {lab=vcc}
C {lab_pin.sym} 2420 -290 0 0 {name=l42 sig_type=std_logic lab=vcc}
N 2380 -240 2360 -240 {lab=trim1_low}
C {lab_pin.sym} 2360 -240 0 0 {name=l43 sig_type=std_logic lab=trim1_low}
N 2420 -210 2420 -190 {lab=above1}
C {lab_pin.sym} 2420 -190 0 0 {name=l44 sig_type=std_logic lab=above1}
N 2420 -240 2440 -240 {lab=vcc}
C {lab_pin.sym} 2440 -240 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 20 0 0 {name=Mup_above1_3
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 -10 2420 -30 {lab=vcc}
C {lab_pin.sym} 2420 -30 0 0 {name=l46 sig_type=std_logic lab=vcc}
N 2380 20 2360 20 {lab=trim0_low}
C {lab_pin.sym} 2360 20 0 0 {name=l47 sig_type=std_logic lab=trim0_low}
N 2420 50 2420 70 {lab=above1}
C {lab_pin.sym} 2420 70 0 0 {name=l48 sig_type=std_logic lab=above1}
N 2420 20 2440 20 {lab=vcc}
C {lab_pin.sym} 2440 20 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -500 0 0 {name=Mdown_above1_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2720 -530 2720 -550 {lab=above1}
C {lab_pin.sym} 2720 -550 0 0 {name=l50 sig_type=std_logic lab=above1}
N 2680 -500 2660 -500 {lab=trim2_low}
C {lab_pin.sym} 2660 -500 0 0 {name=l51 sig_type=std_logic lab=trim2_low}
N 2720 -470 2720 -450 {lab=above1_1}
C {lab_pin.sym} 2720 -450 0 0 {name=l52 sig_type=std_logic lab=above1_1}
N 2720 -500 2740 -500 {lab=gnd}
C {lab_pin.sym} 2740 -500 0 1 {name=l53 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -240 0 0 {name=Mdown_above1_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2720 -270 2720 -290 {lab=above1_1}
C {lab_pin.sym} 2720 -290 0 0 {name=l54 sig_type=std_logic lab=above1_1}
N 2680 -240 2660 -240 {lab=trim1_low}
C {lab_pin.sym} 2660 -240 0 0 {name=l55 sig_type=std_logic lab=trim1_low}
N 2720 -210 2720 -190 {lab=above1_2}
C {lab_pin.sym} 2720 -190 0 0 {name=l56 sig_type=std_logic lab=above1_2}
N 2720 -240 2740 -240 {lab=gnd}
C {lab_pin.sym} 2740 -240 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 20 0 0 {name=Mdown_above1_3
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2720 -10 2720 -30 {lab=above1_2}
C {lab_pin.sym} 2720 -30 0 0 {name=l58 sig_type=std_logic lab=above1_2}
N 2680 20 2660 20 {lab=trim0_low}
C {lab_pin.sym} 2660 20 0 0 {name=l59 sig_type=std_logic lab=trim0_low}
N 2720 50 2720 70 {lab=gnd}
C {lab_pin.sym} 2720 70 0 0 {name=l60 sig_type=std_logic lab=gnd}
N 2720 20 2740 20 {lab=gnd}
C {lab_pin.sym} 2740 20 0 1 {name=l61 sig_type=std_logic lab=gnd}
T {above2: trim1 or trim2} 3140 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -500 0 0 {name=Mup_above2_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3220 -530 3220 -550 {lab=vcc}
C {lab_pin.sym} 3220 -550 0 0 {name=l62 sig_type=std_logic lab=vcc}
N 3180 -500 3160 -500 {lab=trim2_low}
C {lab_pin.sym} 3160 -500 0 0 {name=l63 sig_type=std_logic lab=trim2_low}
N 3220 -470 3220 -450 {lab=above2}
C {lab_pin.sym} 3220 -450 0 0 {name=l64 sig_type=std_logic lab=above2}
N 3220 -500 3240 -500 {lab=vcc}
C {lab_pin.sym} 3240 -500 0 1 {name=l65 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -240 0 0 {name=Mup_above2_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3220 -270 3220 -290 {lab=vcc}
C {lab_pin.sym} 3220 -290 0 0 {name=l66 sig_type=std_logic lab=vcc}
N 3180 -240 3160 -240 {lab=trim1_low}
C {lab_pin.sym} 3160 -240 0 0 {name=l67 sig_type=std_logic lab=trim1_low}
N 3220 -210 3220 -190 {lab=above2}
C {lab_pin.sym} 3220 -190 0 0 {name=l68 sig_type=std_logic lab=above2}
N 3220 -240 3240 -240 {lab=vcc}
C {lab_pin.sym} 3240 -240 0 1 {name=l69 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -500 0 0 {name=Mdown_above2_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3520 -530 3520 -550 {lab=above2}
C {lab_pin.sym} 3520 -550 0 0 {name=l70 sig_type=std_logic lab=above2}
N 3480 -500 3460 -500 {lab=trim2_low}
C {lab_pin.sym} 3460 -500 0 0 {name=l71 sig_type=std_logic lab=trim2_low}
N 3520 -470 3520 -450 {lab=above2_1}
C {lab_pin.sym} 3520 -450 0 0 {name=l72 sig_type=std_logic lab=above2_1}
N 3520 -500 3540 -500 {lab=gnd}
C {lab_pin.sym} 3540 -500 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 -240 0 0 {name=Mdown_above2_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3520 -270 3520 -290 {lab=above2_1}
C {lab_pin.sym} 3520 -290 0 0 {name=l74 sig_type=std_logic lab=above2_1}
N 3480 -240 3460 -240 {lab=trim1_low}
C {lab_pin.sym} 3460 -240 0 0 {name=l75 sig_type=std_logic lab=trim1_low}
N 3520 -210 3520 -190 {lab=gnd}
C {lab_pin.sym} 3520 -190 0 0 {name=l76 sig_type=std_logic lab=gnd}
N 3520 -240 3540 -240 {lab=gnd}
C {lab_pin.sym} 3540 -240 0 1 {name=l77 sig_type=std_logic lab=gnd}
T {both10: not (trim1 and trim0)} 3940 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -500 0 0 {name=Mup_both10_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4020 -530 4020 -550 {lab=vcc}
C {lab_pin.sym} 4020 -550 0 0 {name=l78 sig_type=std_logic lab=vcc}
N 3980 -500 3960 -500 {lab=trim1}
C {lab_pin.sym} 3960 -500 0 0 {name=l79 sig_type=std_logic lab=trim1}
N 4020 -470 4020 -450 {lab=both10}
C {lab_pin.sym} 4020 -450 0 0 {name=l80 sig_type=std_logic lab=both10}
N 4020 -500 4040 -500 {lab=vcc}
C {lab_pin.sym} 4040 -500 0 1 {name=l81 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -240 0 0 {name=Mup_both10_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4020 -270 4020 -290 {lab=vcc}
C {lab_pin.sym} 4020 -290 0 0 {name=l82 sig_type=std_logic lab=vcc}
N 3980 -240 3960 -240 {lab=trim0}
C {lab_pin.sym} 3960 -240 0 0 {name=l83 sig_type=std_logic lab=trim0}
N 4020 -210 4020 -190 {lab=both10}
C {lab_pin.sym} 4020 -190 0 0 {name=l84 sig_type=std_logic lab=both10}
N 4020 -240 4040 -240 {lab=vcc}
C {lab_pin.sym} 4040 -240 0 1 {name=l85 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -500 0 0 {name=Mdown_both10_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4320 -530 4320 -550 {lab=both10}
C {lab_pin.sym} 4320 -550 0 0 {name=l86 sig_type=std_logic lab=both10}
N 4280 -500 4260 -500 {lab=trim1}
C {lab_pin.sym} 4260 -500 0 0 {name=l87 sig_type=std_logic lab=trim1}
N 4320 -470 4320 -450 {lab=both10_1}
C {lab_pin.sym} 4320 -450 0 0 {name=l88 sig_type=std_logic lab=both10_1}
N 4320 -500 4340 -500 {lab=gnd}
C {lab_pin.sym} 4340 -500 0 1 {name=l89 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -240 0 0 {name=Mdown_both10_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4320 -270 4320 -290 {lab=both10_1}
C {lab_pin.sym} 4320 -290 0 0 {name=l90 sig_type=std_logic lab=both10_1}
N 4280 -240 4260 -240 {lab=trim0}
C {lab_pin.sym} 4260 -240 0 0 {name=l91 sig_type=std_logic lab=trim0}
N 4320 -210 4320 -190 {lab=gnd}
C {lab_pin.sym} 4320 -190 0 0 {name=l92 sig_type=std_logic lab=gnd}
N 4320 -240 4340 -240 {lab=gnd}
C {lab_pin.sym} 4340 -240 0 1 {name=l93 sig_type=std_logic lab=gnd}
T {above3: trim2 or trim1 and trim0} 4740 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -500 0 0 {name=Mup_above3_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4820 -530 4820 -550 {lab=vcc}
C {lab_pin.sym} 4820 -550 0 0 {name=l94 sig_type=std_logic lab=vcc}
N 4780 -500 4760 -500 {lab=trim2_low}
C {lab_pin.sym} 4760 -500 0 0 {name=l95 sig_type=std_logic lab=trim2_low}
N 4820 -470 4820 -450 {lab=above3}
C {lab_pin.sym} 4820 -450 0 0 {name=l96 sig_type=std_logic lab=above3}
N 4820 -500 4840 -500 {lab=vcc}
C {lab_pin.sym} 4840 -500 0 1 {name=l97 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 -240 0 0 {name=Mup_above3_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4820 -270 4820 -290 {lab=vcc}
C {lab_pin.sym} 4820 -290 0 0 {name=l98 sig_type=std_logic lab=vcc}
N 4780 -240 4760 -240 {lab=both10}
C {lab_pin.sym} 4760 -240 0 0 {name=l99 sig_type=std_logic lab=both10}
N 4820 -210 4820 -190 {lab=above3}
C {lab_pin.sym} 4820 -190 0 0 {name=l100 sig_type=std_logic lab=above3}
N 4820 -240 4840 -240 {lab=vcc}
C {lab_pin.sym} 4840 -240 0 1 {name=l101 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -500 0 0 {name=Mdown_above3_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5120 -530 5120 -550 {lab=above3}
C {lab_pin.sym} 5120 -550 0 0 {name=l102 sig_type=std_logic lab=above3}
N 5080 -500 5060 -500 {lab=trim2_low}
C {lab_pin.sym} 5060 -500 0 0 {name=l103 sig_type=std_logic lab=trim2_low}
N 5120 -470 5120 -450 {lab=above3_1}
C {lab_pin.sym} 5120 -450 0 0 {name=l104 sig_type=std_logic lab=above3_1}
N 5120 -500 5140 -500 {lab=gnd}
C {lab_pin.sym} 5140 -500 0 1 {name=l105 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 -240 0 0 {name=Mdown_above3_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5120 -270 5120 -290 {lab=above3_1}
C {lab_pin.sym} 5120 -290 0 0 {name=l106 sig_type=std_logic lab=above3_1}
N 5080 -240 5060 -240 {lab=both10}
C {lab_pin.sym} 5060 -240 0 0 {name=l107 sig_type=std_logic lab=both10}
N 5120 -210 5120 -190 {lab=gnd}
C {lab_pin.sym} 5120 -190 0 0 {name=l108 sig_type=std_logic lab=gnd}
N 5120 -240 5140 -240 {lab=gnd}
C {lab_pin.sym} 5140 -240 0 1 {name=l109 sig_type=std_logic lab=gnd}
T {either10: trim1 or trim0} 5540 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -500 0 0 {name=Mup_either10_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5620 -530 5620 -550 {lab=vcc}
C {lab_pin.sym} 5620 -550 0 0 {name=l110 sig_type=std_logic lab=vcc}
N 5580 -500 5560 -500 {lab=trim1_low}
C {lab_pin.sym} 5560 -500 0 0 {name=l111 sig_type=std_logic lab=trim1_low}
N 5620 -470 5620 -450 {lab=either10}
C {lab_pin.sym} 5620 -450 0 0 {name=l112 sig_type=std_logic lab=either10}
N 5620 -500 5640 -500 {lab=vcc}
C {lab_pin.sym} 5640 -500 0 1 {name=l113 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -240 0 0 {name=Mup_either10_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5620 -270 5620 -290 {lab=vcc}
C {lab_pin.sym} 5620 -290 0 0 {name=l114 sig_type=std_logic lab=vcc}
N 5580 -240 5560 -240 {lab=trim0_low}
C {lab_pin.sym} 5560 -240 0 0 {name=l115 sig_type=std_logic lab=trim0_low}
N 5620 -210 5620 -190 {lab=either10}
C {lab_pin.sym} 5620 -190 0 0 {name=l116 sig_type=std_logic lab=either10}
N 5620 -240 5640 -240 {lab=vcc}
C {lab_pin.sym} 5640 -240 0 1 {name=l117 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 -500 0 0 {name=Mdown_either10_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5920 -530 5920 -550 {lab=either10}
C {lab_pin.sym} 5920 -550 0 0 {name=l118 sig_type=std_logic lab=either10}
N 5880 -500 5860 -500 {lab=trim1_low}
C {lab_pin.sym} 5860 -500 0 0 {name=l119 sig_type=std_logic lab=trim1_low}
N 5920 -470 5920 -450 {lab=either10_1}
C {lab_pin.sym} 5920 -450 0 0 {name=l120 sig_type=std_logic lab=either10_1}
N 5920 -500 5940 -500 {lab=gnd}
C {lab_pin.sym} 5940 -500 0 1 {name=l121 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 -240 0 0 {name=Mdown_either10_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5920 -270 5920 -290 {lab=either10_1}
C {lab_pin.sym} 5920 -290 0 0 {name=l122 sig_type=std_logic lab=either10_1}
N 5880 -240 5860 -240 {lab=trim0_low}
C {lab_pin.sym} 5860 -240 0 0 {name=l123 sig_type=std_logic lab=trim0_low}
N 5920 -210 5920 -190 {lab=gnd}
C {lab_pin.sym} 5920 -190 0 0 {name=l124 sig_type=std_logic lab=gnd}
N 5920 -240 5940 -240 {lab=gnd}
C {lab_pin.sym} 5940 -240 0 1 {name=l125 sig_type=std_logic lab=gnd}
T {below1: not above1} 6340 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 -500 0 0 {name=Mup_below1_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 6420 -530 6420 -550 {lab=vcc}
C {lab_pin.sym} 6420 -550 0 0 {name=l126 sig_type=std_logic lab=vcc}
N 6380 -500 6360 -500 {lab=above1}
C {lab_pin.sym} 6360 -500 0 0 {name=l127 sig_type=std_logic lab=above1}
N 6420 -470 6420 -450 {lab=below1}
C {lab_pin.sym} 6420 -450 0 0 {name=l128 sig_type=std_logic lab=below1}
N 6420 -500 6440 -500 {lab=vcc}
C {lab_pin.sym} 6440 -500 0 1 {name=l129 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 -500 0 0 {name=Mdown_below1_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 6720 -530 6720 -550 {lab=below1}
C {lab_pin.sym} 6720 -550 0 0 {name=l130 sig_type=std_logic lab=below1}
N 6680 -500 6660 -500 {lab=above1}
C {lab_pin.sym} 6660 -500 0 0 {name=l131 sig_type=std_logic lab=above1}
N 6720 -470 6720 -450 {lab=gnd}
C {lab_pin.sym} 6720 -450 0 0 {name=l132 sig_type=std_logic lab=gnd}
N 6720 -500 6740 -500 {lab=gnd}
C {lab_pin.sym} 6740 -500 0 1 {name=l133 sig_type=std_logic lab=gnd}
T {below2: not above2} 7140 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 -500 0 0 {name=Mup_below2_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 7220 -530 7220 -550 {lab=vcc}
C {lab_pin.sym} 7220 -550 0 0 {name=l134 sig_type=std_logic lab=vcc}
N 7180 -500 7160 -500 {lab=above2}
C {lab_pin.sym} 7160 -500 0 0 {name=l135 sig_type=std_logic lab=above2}
N 7220 -470 7220 -450 {lab=below2}
C {lab_pin.sym} 7220 -450 0 0 {name=l136 sig_type=std_logic lab=below2}
N 7220 -500 7240 -500 {lab=vcc}
C {lab_pin.sym} 7240 -500 0 1 {name=l137 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 7500 -500 0 0 {name=Mdown_below2_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 7520 -530 7520 -550 {lab=below2}
C {lab_pin.sym} 7520 -550 0 0 {name=l138 sig_type=std_logic lab=below2}
N 7480 -500 7460 -500 {lab=above2}
C {lab_pin.sym} 7460 -500 0 0 {name=l139 sig_type=std_logic lab=above2}
N 7520 -470 7520 -450 {lab=gnd}
C {lab_pin.sym} 7520 -450 0 0 {name=l140 sig_type=std_logic lab=gnd}
N 7520 -500 7540 -500 {lab=gnd}
C {lab_pin.sym} 7540 -500 0 1 {name=l141 sig_type=std_logic lab=gnd}
T {below3: not above3} 7940 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8000 -500 0 0 {name=Mup_below3_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 8020 -530 8020 -550 {lab=vcc}
C {lab_pin.sym} 8020 -550 0 0 {name=l142 sig_type=std_logic lab=vcc}
N 7980 -500 7960 -500 {lab=above3}
C {lab_pin.sym} 7960 -500 0 0 {name=l143 sig_type=std_logic lab=above3}
N 8020 -470 8020 -450 {lab=below3}
C {lab_pin.sym} 8020 -450 0 0 {name=l144 sig_type=std_logic lab=below3}
N 8020 -500 8040 -500 {lab=vcc}
C {lab_pin.sym} 8040 -500 0 1 {name=l145 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 8300 -500 0 0 {name=Mdown_below3_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 8320 -530 8320 -550 {lab=below3}
C {lab_pin.sym} 8320 -550 0 0 {name=l146 sig_type=std_logic lab=below3}
N 8280 -500 8260 -500 {lab=above3}
C {lab_pin.sym} 8260 -500 0 0 {name=l147 sig_type=std_logic lab=above3}
N 8320 -470 8320 -450 {lab=gnd}
C {lab_pin.sym} 8320 -450 0 0 {name=l148 sig_type=std_logic lab=gnd}
N 8320 -500 8340 -500 {lab=gnd}
C {lab_pin.sym} 8340 -500 0 1 {name=l149 sig_type=std_logic lab=gnd}
T {below5: not (trim2 and (trim1 or trim0))} 8740 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8800 -500 0 0 {name=Mup_below5_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 8820 -530 8820 -550 {lab=vcc}
C {lab_pin.sym} 8820 -550 0 0 {name=l150 sig_type=std_logic lab=vcc}
N 8780 -500 8760 -500 {lab=trim2}
C {lab_pin.sym} 8760 -500 0 0 {name=l151 sig_type=std_logic lab=trim2}
N 8820 -470 8820 -450 {lab=below5}
C {lab_pin.sym} 8820 -450 0 0 {name=l152 sig_type=std_logic lab=below5}
N 8820 -500 8840 -500 {lab=vcc}
C {lab_pin.sym} 8840 -500 0 1 {name=l153 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 8800 -240 0 0 {name=Mup_below5_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 8820 -270 8820 -290 {lab=vcc}
C {lab_pin.sym} 8820 -290 0 0 {name=l154 sig_type=std_logic lab=vcc}
N 8780 -240 8760 -240 {lab=either10}
C {lab_pin.sym} 8760 -240 0 0 {name=l155 sig_type=std_logic lab=either10}
N 8820 -210 8820 -190 {lab=below5}
C {lab_pin.sym} 8820 -190 0 0 {name=l156 sig_type=std_logic lab=below5}
N 8820 -240 8840 -240 {lab=vcc}
C {lab_pin.sym} 8840 -240 0 1 {name=l157 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 -500 0 0 {name=Mdown_below5_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 9120 -530 9120 -550 {lab=below5}
C {lab_pin.sym} 9120 -550 0 0 {name=l158 sig_type=std_logic lab=below5}
N 9080 -500 9060 -500 {lab=trim2}
C {lab_pin.sym} 9060 -500 0 0 {name=l159 sig_type=std_logic lab=trim2}
N 9120 -470 9120 -450 {lab=below5_1}
C {lab_pin.sym} 9120 -450 0 0 {name=l160 sig_type=std_logic lab=below5_1}
N 9120 -500 9140 -500 {lab=gnd}
C {lab_pin.sym} 9140 -500 0 1 {name=l161 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 -240 0 0 {name=Mdown_below5_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 9120 -270 9120 -290 {lab=below5_1}
C {lab_pin.sym} 9120 -290 0 0 {name=l162 sig_type=std_logic lab=below5_1}
N 9080 -240 9060 -240 {lab=either10}
C {lab_pin.sym} 9060 -240 0 0 {name=l163 sig_type=std_logic lab=either10}
N 9120 -210 9120 -190 {lab=gnd}
C {lab_pin.sym} 9120 -190 0 0 {name=l164 sig_type=std_logic lab=gnd}
N 9120 -240 9140 -240 {lab=gnd}
C {lab_pin.sym} 9140 -240 0 1 {name=l165 sig_type=std_logic lab=gnd}
T {below6: not (trim2 and trim1)} 9540 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9600 -500 0 0 {name=Mup_below6_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 9620 -530 9620 -550 {lab=vcc}
C {lab_pin.sym} 9620 -550 0 0 {name=l166 sig_type=std_logic lab=vcc}
N 9580 -500 9560 -500 {lab=trim2}
C {lab_pin.sym} 9560 -500 0 0 {name=l167 sig_type=std_logic lab=trim2}
N 9620 -470 9620 -450 {lab=below6}
C {lab_pin.sym} 9620 -450 0 0 {name=l168 sig_type=std_logic lab=below6}
N 9620 -500 9640 -500 {lab=vcc}
C {lab_pin.sym} 9640 -500 0 1 {name=l169 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 9600 -240 0 0 {name=Mup_below6_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 9620 -270 9620 -290 {lab=vcc}
C {lab_pin.sym} 9620 -290 0 0 {name=l170 sig_type=std_logic lab=vcc}
N 9580 -240 9560 -240 {lab=trim1}
C {lab_pin.sym} 9560 -240 0 0 {name=l171 sig_type=std_logic lab=trim1}
N 9620 -210 9620 -190 {lab=below6}
C {lab_pin.sym} 9620 -190 0 0 {name=l172 sig_type=std_logic lab=below6}
N 9620 -240 9640 -240 {lab=vcc}
C {lab_pin.sym} 9640 -240 0 1 {name=l173 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 9900 -500 0 0 {name=Mdown_below6_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 9920 -530 9920 -550 {lab=below6}
C {lab_pin.sym} 9920 -550 0 0 {name=l174 sig_type=std_logic lab=below6}
N 9880 -500 9860 -500 {lab=trim2}
C {lab_pin.sym} 9860 -500 0 0 {name=l175 sig_type=std_logic lab=trim2}
N 9920 -470 9920 -450 {lab=below6_1}
C {lab_pin.sym} 9920 -450 0 0 {name=l176 sig_type=std_logic lab=below6_1}
N 9920 -500 9940 -500 {lab=gnd}
C {lab_pin.sym} 9940 -500 0 1 {name=l177 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9900 -240 0 0 {name=Mdown_below6_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 9920 -270 9920 -290 {lab=below6_1}
C {lab_pin.sym} 9920 -290 0 0 {name=l178 sig_type=std_logic lab=below6_1}
N 9880 -240 9860 -240 {lab=trim1}
C {lab_pin.sym} 9860 -240 0 0 {name=l179 sig_type=std_logic lab=trim1}
N 9920 -210 9920 -190 {lab=gnd}
C {lab_pin.sym} 9920 -190 0 0 {name=l180 sig_type=std_logic lab=gnd}
N 9920 -240 9940 -240 {lab=gnd}
C {lab_pin.sym} 9940 -240 0 1 {name=l181 sig_type=std_logic lab=gnd}
T {below7: not (trim2 and trim1 and trim0)} 10340 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10400 -500 0 0 {name=Mup_below7_1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 10420 -530 10420 -550 {lab=vcc}
C {lab_pin.sym} 10420 -550 0 0 {name=l182 sig_type=std_logic lab=vcc}
N 10380 -500 10360 -500 {lab=trim2}
C {lab_pin.sym} 10360 -500 0 0 {name=l183 sig_type=std_logic lab=trim2}
N 10420 -470 10420 -450 {lab=below7}
C {lab_pin.sym} 10420 -450 0 0 {name=l184 sig_type=std_logic lab=below7}
N 10420 -500 10440 -500 {lab=vcc}
C {lab_pin.sym} 10440 -500 0 1 {name=l185 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 10400 -240 0 0 {name=Mup_below7_2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 10420 -270 10420 -290 {lab=vcc}
C {lab_pin.sym} 10420 -290 0 0 {name=l186 sig_type=std_logic lab=vcc}
N 10380 -240 10360 -240 {lab=trim1}
C {lab_pin.sym} 10360 -240 0 0 {name=l187 sig_type=std_logic lab=trim1}
N 10420 -210 10420 -190 {lab=below7}
C {lab_pin.sym} 10420 -190 0 0 {name=l188 sig_type=std_logic lab=below7}
N 10420 -240 10440 -240 {lab=vcc}
C {lab_pin.sym} 10440 -240 0 1 {name=l189 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 10400 20 0 0 {name=Mup_below7_3
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 10420 -10 10420 -30 {lab=vcc}
C {lab_pin.sym} 10420 -30 0 0 {name=l190 sig_type=std_logic lab=vcc}
N 10380 20 10360 20 {lab=trim0}
C {lab_pin.sym} 10360 20 0 0 {name=l191 sig_type=std_logic lab=trim0}
N 10420 50 10420 70 {lab=below7}
C {lab_pin.sym} 10420 70 0 0 {name=l192 sig_type=std_logic lab=below7}
N 10420 20 10440 20 {lab=vcc}
C {lab_pin.sym} 10440 20 0 1 {name=l193 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 10700 -500 0 0 {name=Mdown_below7_1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 10720 -530 10720 -550 {lab=below7}
C {lab_pin.sym} 10720 -550 0 0 {name=l194 sig_type=std_logic lab=below7}
N 10680 -500 10660 -500 {lab=trim2}
C {lab_pin.sym} 10660 -500 0 0 {name=l195 sig_type=std_logic lab=trim2}
N 10720 -470 10720 -450 {lab=below7_1}
C {lab_pin.sym} 10720 -450 0 0 {name=l196 sig_type=std_logic lab=below7_1}
N 10720 -500 10740 -500 {lab=gnd}
C {lab_pin.sym} 10740 -500 0 1 {name=l197 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 10700 -240 0 0 {name=Mdown_below7_2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 10720 -270 10720 -290 {lab=below7_1}
C {lab_pin.sym} 10720 -290 0 0 {name=l198 sig_type=std_logic lab=below7_1}
N 10680 -240 10660 -240 {lab=trim1}
C {lab_pin.sym} 10660 -240 0 0 {name=l199 sig_type=std_logic lab=trim1}
N 10720 -210 10720 -190 {lab=below7_2}
C {lab_pin.sym} 10720 -190 0 0 {name=l200 sig_type=std_logic lab=below7_2}
N 10720 -240 10740 -240 {lab=gnd}
C {lab_pin.sym} 10740 -240 0 1 {name=l201 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 10700 20 0 0 {name=Mdown_below7_3
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 10720 -10 10720 -30 {lab=below7_2}
C {lab_pin.sym} 10720 -30 0 0 {name=l202 sig_type=std_logic lab=below7_2}
N 10680 20 10660 20 {lab=trim0}
C {lab_pin.sym} 10660 20 0 0 {name=l203 sig_type=std_logic lab=trim0}
N 10720 50 10720 70 {lab=gnd}
C {lab_pin.sym} 10720 70 0 0 {name=l204 sig_type=std_logic lab=gnd}
N 10720 20 10740 20 {lab=gnd}
C {lab_pin.sym} 10740 20 0 1 {name=l205 sig_type=std_logic lab=gnd}
T {gate1 driver} -60 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=Mhigh1
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 1470 20 1450 {lab=level}
C {lab_pin.sym} 20 1450 0 0 {name=l206 sig_type=std_logic lab=level}
N -20 1500 -40 1500 {lab=below1}
C {lab_pin.sym} -40 1500 0 0 {name=l207 sig_type=std_logic lab=below1}
N 20 1530 20 1550 {lab=gate1}
C {lab_pin.sym} 20 1550 0 0 {name=l208 sig_type=std_logic lab=gate1}
N 20 1500 40 1500 {lab=level}
C {lab_pin.sym} 40 1500 0 1 {name=l209 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1760 0 0 {name=Mlow1
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 20 1730 20 1710 {lab=gate1}
C {lab_pin.sym} 20 1710 0 0 {name=l210 sig_type=std_logic lab=gate1}
N -20 1760 -40 1760 {lab=below1}
C {lab_pin.sym} -40 1760 0 0 {name=l211 sig_type=std_logic lab=below1}
N 20 1790 20 1810 {lab=gnd}
C {lab_pin.sym} 20 1810 0 0 {name=l212 sig_type=std_logic lab=gnd}
N 20 1760 40 1760 {lab=gnd}
C {lab_pin.sym} 40 1760 0 1 {name=l213 sig_type=std_logic lab=gnd}
T {gate2 driver} 740 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=Mhigh2
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 820 1470 820 1450 {lab=level}
C {lab_pin.sym} 820 1450 0 0 {name=l214 sig_type=std_logic lab=level}
N 780 1500 760 1500 {lab=below2}
C {lab_pin.sym} 760 1500 0 0 {name=l215 sig_type=std_logic lab=below2}
N 820 1530 820 1550 {lab=gate2}
C {lab_pin.sym} 820 1550 0 0 {name=l216 sig_type=std_logic lab=gate2}
N 820 1500 840 1500 {lab=level}
C {lab_pin.sym} 840 1500 0 1 {name=l217 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1760 0 0 {name=Mlow2
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 820 1730 820 1710 {lab=gate2}
C {lab_pin.sym} 820 1710 0 0 {name=l218 sig_type=std_logic lab=gate2}
N 780 1760 760 1760 {lab=below2}
C {lab_pin.sym} 760 1760 0 0 {name=l219 sig_type=std_logic lab=below2}
N 820 1790 820 1810 {lab=gnd}
C {lab_pin.sym} 820 1810 0 0 {name=l220 sig_type=std_logic lab=gnd}
N 820 1760 840 1760 {lab=gnd}
C {lab_pin.sym} 840 1760 0 1 {name=l221 sig_type=std_logic lab=gnd}
T {gate3 driver} 1540 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=Mhigh3
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 1470 1620 1450 {lab=level}
C {lab_pin.sym} 1620 1450 0 0 {name=l222 sig_type=std_logic lab=level}
N 1580 1500 1560 1500 {lab=below3}
C {lab_pin.sym} 1560 1500 0 0 {name=l223 sig_type=std_logic lab=below3}
N 1620 1530 1620 1550 {lab=gate3}
C {lab_pin.sym} 1620 1550 0 0 {name=l224 sig_type=std_logic lab=gate3}
N 1620 1500 1640 1500 {lab=level}
C {lab_pin.sym} 1640 1500 0 1 {name=l225 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1760 0 0 {name=Mlow3
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 1620 1730 1620 1710 {lab=gate3}
C {lab_pin.sym} 1620 1710 0 0 {name=l226 sig_type=std_logic lab=gate3}
N 1580 1760 1560 1760 {lab=below3}
C {lab_pin.sym} 1560 1760 0 0 {name=l227 sig_type=std_logic lab=below3}
N 1620 1790 1620 1810 {lab=gnd}
C {lab_pin.sym} 1620 1810 0 0 {name=l228 sig_type=std_logic lab=gnd}
N 1620 1760 1640 1760 {lab=gnd}
C {lab_pin.sym} 1640 1760 0 1 {name=l229 sig_type=std_logic lab=gnd}
T {gate4 driver} 2340 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1500 0 0 {name=Mhigh4
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 1470 2420 1450 {lab=level}
C {lab_pin.sym} 2420 1450 0 0 {name=l230 sig_type=std_logic lab=level}
N 2380 1500 2360 1500 {lab=trim2_low}
C {lab_pin.sym} 2360 1500 0 0 {name=l231 sig_type=std_logic lab=trim2_low}
N 2420 1530 2420 1550 {lab=gate4}
C {lab_pin.sym} 2420 1550 0 0 {name=l232 sig_type=std_logic lab=gate4}
N 2420 1500 2440 1500 {lab=level}
C {lab_pin.sym} 2440 1500 0 1 {name=l233 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1760 0 0 {name=Mlow4
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 2420 1730 2420 1710 {lab=gate4}
C {lab_pin.sym} 2420 1710 0 0 {name=l234 sig_type=std_logic lab=gate4}
N 2380 1760 2360 1760 {lab=trim2_low}
C {lab_pin.sym} 2360 1760 0 0 {name=l235 sig_type=std_logic lab=trim2_low}
N 2420 1790 2420 1810 {lab=gnd}
C {lab_pin.sym} 2420 1810 0 0 {name=l236 sig_type=std_logic lab=gnd}
N 2420 1760 2440 1760 {lab=gnd}
C {lab_pin.sym} 2440 1760 0 1 {name=l237 sig_type=std_logic lab=gnd}
T {gate5 driver} 3140 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 1500 0 0 {name=Mhigh5
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3220 1470 3220 1450 {lab=level}
C {lab_pin.sym} 3220 1450 0 0 {name=l238 sig_type=std_logic lab=level}
N 3180 1500 3160 1500 {lab=below5}
C {lab_pin.sym} 3160 1500 0 0 {name=l239 sig_type=std_logic lab=below5}
N 3220 1530 3220 1550 {lab=gate5}
C {lab_pin.sym} 3220 1550 0 0 {name=l240 sig_type=std_logic lab=gate5}
N 3220 1500 3240 1500 {lab=level}
C {lab_pin.sym} 3240 1500 0 1 {name=l241 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 1760 0 0 {name=Mlow5
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3220 1730 3220 1710 {lab=gate5}
C {lab_pin.sym} 3220 1710 0 0 {name=l242 sig_type=std_logic lab=gate5}
N 3180 1760 3160 1760 {lab=below5}
C {lab_pin.sym} 3160 1760 0 0 {name=l243 sig_type=std_logic lab=below5}
N 3220 1790 3220 1810 {lab=gnd}
C {lab_pin.sym} 3220 1810 0 0 {name=l244 sig_type=std_logic lab=gnd}
N 3220 1760 3240 1760 {lab=gnd}
C {lab_pin.sym} 3240 1760 0 1 {name=l245 sig_type=std_logic lab=gnd}
T {gate6 driver} 3940 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1500 0 0 {name=Mhigh6
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4020 1470 4020 1450 {lab=level}
C {lab_pin.sym} 4020 1450 0 0 {name=l246 sig_type=std_logic lab=level}
N 3980 1500 3960 1500 {lab=below6}
C {lab_pin.sym} 3960 1500 0 0 {name=l247 sig_type=std_logic lab=below6}
N 4020 1530 4020 1550 {lab=gate6}
C {lab_pin.sym} 4020 1550 0 0 {name=l248 sig_type=std_logic lab=gate6}
N 4020 1500 4040 1500 {lab=level}
C {lab_pin.sym} 4040 1500 0 1 {name=l249 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1760 0 0 {name=Mlow6
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4020 1730 4020 1710 {lab=gate6}
C {lab_pin.sym} 4020 1710 0 0 {name=l250 sig_type=std_logic lab=gate6}
N 3980 1760 3960 1760 {lab=below6}
C {lab_pin.sym} 3960 1760 0 0 {name=l251 sig_type=std_logic lab=below6}
N 4020 1790 4020 1810 {lab=gnd}
C {lab_pin.sym} 4020 1810 0 0 {name=l252 sig_type=std_logic lab=gnd}
N 4020 1760 4040 1760 {lab=gnd}
C {lab_pin.sym} 4040 1760 0 1 {name=l253 sig_type=std_logic lab=gnd}
T {gate7 driver} 4740 1380 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 1500 0 0 {name=Mhigh7
w=2.00u
l=0.45u
ng=1
m=1
as=0.6800p
ad=0.6800p
ps=4.6800u
pd=4.6800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4820 1470 4820 1450 {lab=level}
C {lab_pin.sym} 4820 1450 0 0 {name=l254 sig_type=std_logic lab=level}
N 4780 1500 4760 1500 {lab=below7}
C {lab_pin.sym} 4760 1500 0 0 {name=l255 sig_type=std_logic lab=below7}
N 4820 1530 4820 1550 {lab=gate7}
C {lab_pin.sym} 4820 1550 0 0 {name=l256 sig_type=std_logic lab=gate7}
N 4820 1500 4840 1500 {lab=level}
C {lab_pin.sym} 4840 1500 0 1 {name=l257 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1760 0 0 {name=Mlow7
w=1.00u
l=0.45u
ng=1
m=1
as=0.3400p
ad=0.3400p
ps=2.6800u
pd=2.6800u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4820 1730 4820 1710 {lab=gate7}
C {lab_pin.sym} 4820 1710 0 0 {name=l258 sig_type=std_logic lab=gate7}
N 4780 1760 4760 1760 {lab=below7}
C {lab_pin.sym} 4760 1760 0 0 {name=l259 sig_type=std_logic lab=below7}
N 4820 1790 4820 1810 {lab=gnd}
C {lab_pin.sym} 4820 1810 0 0 {name=l260 sig_type=std_logic lab=gnd}
N 4820 1760 4840 1760 {lab=gnd}
C {lab_pin.sym} 4840 1760 0 1 {name=l261 sig_type=std_logic lab=gnd}
