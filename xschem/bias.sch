v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-helper mirror on IREF (100 uA). Qref, Qbleed and the sinks run at 100 uA per Nx. The helper and follower Vbe set vbdiv at 340 uA per Nx (Q1) in a translinear loop, and each ballast is scaled to its base current.} -200 -820 0 0 0.3 0.3 {}
T {Rdrop: 4 kohm drops 0.4 V of IREF, so Qref
sits near 1.25 V and not at two Vbe} 150 -425 0 0 0.22 0.22 {}
T {Qref: Nx 1 at IREF, 100 uA per Nx} 150 -225 0 0 0.22 0.22 {}
T {Rref: 68 kohm = 34 x 2 kohm, so its base-
current drop matches Q1 and cancels beta} 150 -25 0 0 0.22 0.22 {}
T {Qhelper: Nx 1 at about 110 uA} 850 -425 0 0 0.22 0.22 {}
T {Rhelper: 6 kohm drops 0.66 V, so Qhelper Vce
stays below 1.45 V at 2.625 V} 850 -625 0 0 0.22 0.22 {}
T {Qbleed: a copy of Qref that fixes the helper
current at 100 uA} 850 -225 0 0 0.22 0.22 {}
T {Rbleed: same ballast as Qref} 850 -25 0 0 0.22 0.22 {}
T {Ccomp: 4 pF dominant pole on the helper
base. Without it an IREF step overshoots by
114 %} 1550 -425 0 0 0.22 0.22 {}
T {Rzero: 300 ohm zero cancels the pole of Rref
and the Qref base} 1550 -625 0 0 0.22 0.22 {}
T {Rcomb: 471 ohm, so (1 kohm + 2 x Rcomb) x
3.5 mA equals Rref x 100 uA and beta cancels} 1550 -25 0 0 0.22 0.22 {}
T {Rcombbleed: 7.3 uA through Rcomb lowers
vbcomb 3.5 mV, so Q4 and Q5 run at 87.5 uA
per Nx} 1550 175 0 0 0.22 0.22 {}
T {Qfollow1, Qfollow2: Nx 11 at 345 uA, so
Vbe(helper) - Vbe(follower) = VT ln 3.4} 2250 -425 0 0 0.22 0.22 {}
T {Rfollow: 2 kohm drops 0.69 V, so the
follower Vce stays below 1.45 V} 2250 -625 0 0 0.22 0.22 {}
T {Qdivbleed: Nx 1 at 340 uA, a copy of Q1 that
fixes the follower current} 2250 -225 0 0 0.22 0.22 {}
T {Rdivbleed: 10 x 2 kohm matches Q1 base drop,
plus 2.2 kohm trim for 3.4 mA} 2250 -25 0 0 0.22 0.22 {}
T {Rcasd: 4.27 kohm, 100 uA plus the cascode
base current drop about 0.45 V} 3650 -625 0 0 0.22 0.22 {}
T {Mcasd: 10 um hv NMOS takes the 1.5 V so the
HBT sink stays near 0.6 V} 3630 -425 0 0 0.22 0.22 {}
T {Qsinkd: Nx 1 at 100 uA} 3650 -225 0 0 0.22 0.22 {}
T {Rsinkd: same ballast as Qref} 3650 -25 0 0 0.22 0.22 {}
T {Rcasc: 4.11 kohm, 100 uA plus the cascode
base current drop about 0.45 V} 4350 -625 0 0 0.22 0.22 {}
T {Mcasc: 10 um hv NMOS takes the 1.5 V so the
HBT sink stays near 0.6 V} 4330 -425 0 0 0.22 0.22 {}
T {Qsinkc: Nx 1 at 100 uA} 4350 -225 0 0 0.22 0.22 {}
T {Rsinkc: same ballast as Qref} 4350 -25 0 0 0.22 0.22 {}
N -200 -700 -180 -700 {lab=iref}
N 0 -660 -20 -660 {lab=vcc}
N 0 -620 -20 -620 {lab=gnd}
N 200 -700 180 -700 {lab=vbdiv}
N 200 -660 180 -660 {lab=vbcomb}
N 200 -620 180 -620 {lab=vbcasd}
N 200 -580 180 -580 {lab=vbcasc}
N 0 -430 0 -450 {lab=iref}
N 0 -370 0 -350 {lab=ref_collector}
N 20 -230 20 -250 {lab=ref_collector}
N -20 -200 -40 -200 {lab=ref_base}
N 20 -170 20 -150 {lab=gnd}
N 20 -200 40 -200 {lab=gnd}
N 0 -30 0 -50 {lab=helper_emitter}
N 0 30 0 50 {lab=ref_base}
N 720 -430 720 -450 {lab=helper_collector}
N 680 -400 660 -400 {lab=iref}
N 720 -370 720 -350 {lab=helper_emitter}
N 720 -400 740 -400 {lab=gnd}
N 700 -630 700 -650 {lab=vcc}
N 700 -570 700 -550 {lab=helper_collector}
N 720 -230 720 -250 {lab=helper_emitter}
N 680 -200 660 -200 {lab=bleed_base}
N 720 -170 720 -150 {lab=gnd}
N 720 -200 740 -200 {lab=gnd}
N 700 -30 700 -50 {lab=helper_emitter}
N 700 30 700 50 {lab=bleed_base}
N 1400 -430 1400 -450 {lab=compensation}
N 1400 -370 1400 -350 {lab=gnd}
N 1400 -630 1400 -650 {lab=iref}
N 1400 -570 1400 -550 {lab=compensation}
N 1400 -30 1400 -50 {lab=helper_emitter}
N 1400 30 1400 50 {lab=vbcomb}
N 1400 170 1400 150 {lab=vbcomb}
N 1400 230 1400 250 {lab=gnd}
N 2120 -430 2120 -450 {lab=follower_collector}
N 2080 -400 2060 -400 {lab=iref}
N 2120 -370 2120 -350 {lab=vbdiv}
N 2120 -400 2140 -400 {lab=gnd}
N 2820 -430 2820 -450 {lab=follower_collector}
N 2780 -400 2760 -400 {lab=iref}
N 2820 -370 2820 -350 {lab=vbdiv}
N 2820 -400 2840 -400 {lab=gnd}
N 2100 -630 2100 -650 {lab=vcc}
N 2100 -570 2100 -550 {lab=follower_collector}
N 2120 -230 2120 -250 {lab=vbdiv}
N 2080 -200 2060 -200 {lab=divbleed_base}
N 2120 -170 2120 -150 {lab=gnd}
N 2120 -200 2140 -200 {lab=gnd}
N 2100 -30 2100 -50 {lab=vbdiv}
N 2100 30 2100 50 {lab=divbleed_base}
N 3500 -630 3500 -650 {lab=vcc}
N 3500 -570 3500 -550 {lab=vbcasd}
N 3500 -430 3500 -450 {lab=vbcasd}
N 3460 -400 3440 -400 {lab=iref}
N 3500 -370 3500 -350 {lab=sinkd_collector}
N 3500 -400 3520 -400 {lab=gnd}
N 3520 -230 3520 -250 {lab=sinkd_collector}
N 3480 -200 3460 -200 {lab=sinkd_base}
N 3520 -170 3520 -150 {lab=gnd}
N 3520 -200 3540 -200 {lab=gnd}
N 3500 -30 3500 -50 {lab=helper_emitter}
N 3500 30 3500 50 {lab=sinkd_base}
N 4200 -630 4200 -650 {lab=vcc}
N 4200 -570 4200 -550 {lab=vbcasc}
N 4200 -430 4200 -450 {lab=vbcasc}
N 4160 -400 4140 -400 {lab=iref}
N 4200 -370 4200 -350 {lab=sinkc_collector}
N 4200 -400 4220 -400 {lab=gnd}
N 4220 -230 4220 -250 {lab=sinkc_collector}
N 4180 -200 4160 -200 {lab=sinkc_base}
N 4220 -170 4220 -150 {lab=gnd}
N 4220 -200 4240 -200 {lab=gnd}
N 4200 -30 4200 -50 {lab=helper_emitter}
N 4200 30 4200 50 {lab=sinkc_base}
C {ipin.sym} -200 -700 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -180 -700 0 1 {name=l2 sig_type=std_logic lab=iref}
C {iopin.sym} 0 -660 0 0 {name=p3 lab=vcc}
C {lab_pin.sym} -20 -660 0 0 {name=l4 sig_type=std_logic lab=vcc}
C {iopin.sym} 0 -620 0 0 {name=p5 lab=gnd}
C {lab_pin.sym} -20 -620 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {opin.sym} 200 -700 0 0 {name=p7 lab=vbdiv}
C {lab_pin.sym} 180 -700 0 0 {name=l8 sig_type=std_logic lab=vbdiv}
C {opin.sym} 200 -660 0 0 {name=p9 lab=vbcomb}
C {lab_pin.sym} 180 -660 0 0 {name=l10 sig_type=std_logic lab=vbcomb}
C {opin.sym} 200 -620 0 0 {name=p11 lab=vbcasd}
C {lab_pin.sym} 180 -620 0 0 {name=l12 sig_type=std_logic lab=vbcasd}
C {opin.sym} 200 -580 0 0 {name=p13 lab=vbcasc}
C {lab_pin.sym} 180 -580 0 0 {name=l14 sig_type=std_logic lab=vbcasc}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=Rdrop
w=0.5u
l=7.51u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -450 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 -350 0 0 {name=l16 sig_type=std_logic lab=ref_collector}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Qref
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -250 0 0 {name=l17 sig_type=std_logic lab=ref_collector}
C {lab_pin.sym} -40 -200 0 0 {name=l18 sig_type=std_logic lab=ref_base}
C {lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 40 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rref
w=0.5u
l=132.07u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -50 0 0 {name=l21 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 0 50 0 0 {name=l22 sig_type=std_logic lab=ref_base}
C {sg13g2_pr/npn13G2.sym} 700 -400 0 0 {name=Qhelper
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -450 0 0 {name=l23 sig_type=std_logic lab=helper_collector}
C {lab_pin.sym} 660 -400 0 0 {name=l24 sig_type=std_logic lab=iref}
C {lab_pin.sym} 720 -350 0 0 {name=l25 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 740 -400 0 1 {name=l26 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=Rhelper
w=0.5u
l=11.40u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -650 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -550 0 0 {name=l28 sig_type=std_logic lab=helper_collector}
C {sg13g2_pr/npn13G2.sym} 700 -200 0 0 {name=Qbleed
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 720 -250 0 0 {name=l29 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 660 -200 0 0 {name=l30 sig_type=std_logic lab=bleed_base}
C {lab_pin.sym} 720 -150 0 0 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 -200 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rbleed
w=0.5u
l=132.07u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -50 0 0 {name=l33 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 700 50 0 0 {name=l34 sig_type=std_logic lab=bleed_base}
C {sg13g2_pr/cap_cmim.sym} 1400 -400 0 0 {name=Ccomp
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1400 -450 0 0 {name=l35 sig_type=std_logic lab=compensation}
C {lab_pin.sym} 1400 -350 0 0 {name=l36 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 -600 0 0 {name=Rzero
w=2u
l=2.04u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -650 0 0 {name=l37 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1400 -550 0 0 {name=l38 sig_type=std_logic lab=compensation}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rcomb
w=2u
l=3.36u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -50 0 0 {name=l39 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 1400 50 0 0 {name=l40 sig_type=std_logic lab=vbcomb}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=Rcombbleed
w=0.5u
l=209.91u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 150 0 0 {name=l41 sig_type=std_logic lab=vbcomb}
C {lab_pin.sym} 1400 250 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2100 -400 0 0 {name=Qfollow1
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 2120 -450 0 0 {name=l43 sig_type=std_logic lab=follower_collector}
C {lab_pin.sym} 2060 -400 0 0 {name=l44 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2120 -350 0 0 {name=l45 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2140 -400 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 -400 0 0 {name=Qfollow2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2820 -450 0 0 {name=l47 sig_type=std_logic lab=follower_collector}
C {lab_pin.sym} 2760 -400 0 0 {name=l48 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2820 -350 0 0 {name=l49 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2840 -400 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 -600 0 0 {name=Rfollow
w=1u
l=7.47u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -650 0 0 {name=l51 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2100 -550 0 0 {name=l52 sig_type=std_logic lab=follower_collector}
C {sg13g2_pr/npn13G2.sym} 2100 -200 0 0 {name=Qdivbleed
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 -250 0 0 {name=l53 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2060 -200 0 0 {name=l54 sig_type=std_logic lab=divbleed_base}
C {lab_pin.sym} 2120 -150 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2140 -200 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rdivbleed
w=0.5u
l=42.93u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -50 0 0 {name=l57 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2100 50 0 0 {name=l58 sig_type=std_logic lab=divbleed_base}
C {sg13g2_pr/rppd.sym} 3500 -600 0 0 {name=Rcasd
w=1u
l=16.25u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3500 -650 0 0 {name=l59 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3500 -550 0 0 {name=l60 sig_type=std_logic lab=vbcasd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3480 -400 0 0 {name=Mcasd
w=10u
l=0.45u
ng=2
m=1
as=3.4000p
ad=1.9000p
ps=21.3600u
pd=10.7600u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 3500 -450 0 0 {name=l61 sig_type=std_logic lab=vbcasd}
C {lab_pin.sym} 3440 -400 0 0 {name=l62 sig_type=std_logic lab=iref}
C {lab_pin.sym} 3500 -350 0 0 {name=l63 sig_type=std_logic lab=sinkd_collector}
C {lab_pin.sym} 3520 -400 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 3500 -200 0 0 {name=Qsinkd
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 3520 -250 0 0 {name=l65 sig_type=std_logic lab=sinkd_collector}
C {lab_pin.sym} 3460 -200 0 0 {name=l66 sig_type=std_logic lab=sinkd_base}
C {lab_pin.sym} 3520 -150 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3540 -200 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=Rsinkd
w=0.5u
l=132.07u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3500 -50 0 0 {name=l69 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 3500 50 0 0 {name=l70 sig_type=std_logic lab=sinkd_base}
C {sg13g2_pr/rppd.sym} 4200 -600 0 0 {name=Rcasc
w=1u
l=15.63u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -650 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4200 -550 0 0 {name=l72 sig_type=std_logic lab=vbcasc}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 -400 0 0 {name=Mcasc
w=10u
l=0.45u
ng=2
m=1
as=3.4000p
ad=1.9000p
ps=21.3600u
pd=10.7600u
model=sg13_hv_nmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 4200 -450 0 0 {name=l73 sig_type=std_logic lab=vbcasc}
C {lab_pin.sym} 4140 -400 0 0 {name=l74 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4200 -350 0 0 {name=l75 sig_type=std_logic lab=sinkc_collector}
C {lab_pin.sym} 4220 -400 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4200 -200 0 0 {name=Qsinkc
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 4220 -250 0 0 {name=l77 sig_type=std_logic lab=sinkc_collector}
C {lab_pin.sym} 4160 -200 0 0 {name=l78 sig_type=std_logic lab=sinkc_base}
C {lab_pin.sym} 4220 -150 0 0 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4240 -200 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=Rsinkc
w=0.5u
l=132.07u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -50 0 0 {name=l81 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 4200 50 0 0 {name=l82 sig_type=std_logic lab=sinkc_base}
