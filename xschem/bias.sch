v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias from IREF: copies of IREF drive Nx 1 replicas of Q1 and of one pair side through beta helpers} -200 -900 0 0 0.3 0.3 {}
T {Rdrop: 4 kohm drops 0.4 V of IREF, so Qref
sits near 1.2 V and not at two Vbe} 150 -470 0 0 0.22 0.22 {}
T {Qref: Nx 1 at IREF, 100 uA per Nx} 150 -270 0 0 0.22 0.22 {}
T {Rref: 1 kohm, 0.1 V of degeneration on every
copy of IREF against area mismatch} 150 -70 0 0 0.22 0.22 {}
T {Qhelper: Nx 1 at about 45 uA, drives the
bases of Qref, Qcopy and both sinks} 850 -470 0 0 0.22 0.22 {}
T {Rhelper: 12 kohm keeps the helper Vce below
1.45 V at 2.625 V} 850 -670 0 0 0.22 0.22 {}
T {Rhelperbleed: 20 kohm holds the helper near
45 uA, far above the base currents it
carries} 850 -270 0 0 0.22 0.22 {}
T {Mdiode: 8 fingers of 5 um x 1 um at 100 uA,
Vsg about 1.05 V. L = 1 um keeps the mirror
within 1.5 % over the corners} 1530 -670 0 0 0.22 0.22 {}
T {Rcopydrop: 4 kohm drops 0.4 V, so Qcopy
stays below 1.45 V at 2.625 V} 1550 -470 0 0 0.22 0.22 {}
T {Qcopy: copy of Qref, 100 uA into the PMOS
mirror} 1550 -270 0 0 0.22 0.22 {}
T {Rcopy: same degeneration as Qref} 1550 -70 0 0 0.22 0.22 {}
T {Mdiv: 37.6 fingers of width (188 um in 38),
so 4.7 x 100 uA = 470 uA into the Q1 replica} 2230 -870 0 0 0.22 0.22 {}
T {Rdropdiv: 900 ohm drops 0.42 V, so the
replica sits at 1.1 to 1.3 V like Q1 and
self-heats by 6 to 7 K against 6 to 9 K in
Q1} 2250 -670 0 0 0.22 0.22 {}
T {Qrepdiv: Nx 1 replica of Q1 (Nx 10) at the
same 470 uA per Nx} 2250 -470 0 0 0.22 0.22 {}
T {Rrepdivbase: 20.1 kohm, 10 x the 2 kohm base
feed of Q1, so the base drop matches at any
beta} 2250 -270 0 0 0.22 0.22 {}
T {Rrepdivemitter: 180 ohm, a tenth of the
width of Re (14 um) at its length, so sheet
and head resistance both scale by 10 and
track Re over the corners} 2250 -70 0 0 0.22 0.22 {}
T {Qfollowdiv: beta helper that drives vbdiv,
Nx 1 at about 70 uA} 2950 -470 0 0 0.22 0.22 {}
T {Rfollowdiv: 7 kohm keeps the follower Vce
below 1.45 V at 2.625 V} 2950 -670 0 0 0.22 0.22 {}
T {Rbleeddiv: 15 kohm, 60 uA, so the follower
current does not hang on the Q1 base current} 2950 -270 0 0 0.22 0.22 {}
T {Rzerodiv: 500 ohm zero, phase margin 100 deg
or more at every corner} 2950 -70 0 0 0.22 0.22 {}
T {Ccompdiv: 1 pF dominant pole on div_node} 2950 130 0 0 0.22 0.22 {}
T {Mcomb: 6.9 fingers of width (34.5 um in 7),
so 6.9/8 x 100 uA = 86 uA into the pair
replica. It is 1.4 % below 87.5 uA, which
centres the pair at tt} 3630 -870 0 0 0.22 0.22 {}
T {Rdropcomb: 4.5 kohm drops 0.39 V, so the
replica stays below 1.45 V at every corner} 3650 -670 0 0 0.22 0.22 {}
T {Qrepcomb: Nx 1 replica of one pair side (20 x
Nx 2) at the same 87.5 uA per Nx} 3650 -470 0 0 0.22 0.22 {}
T {Rrepcombbase: 40 kohm, 40 x (1 kohm base
feed + 0.3 ohm feed coil)} 3650 -270 0 0 0.22 0.22 {}
T {Rrepcombemitter: 49 ohm, 40 x 1.22 ohm. Each
side sees its 10 mohm Le plus twice the 0.61
ohm of Lc, because Lc carries both sides} 3650 -70 0 0 0.22 0.22 {}
T {Qfollowcomb: beta helper that drives vbcomb,
Nx 1 at about 60 uA} 4350 -470 0 0 0.22 0.22 {}
T {Rfollowcomb: 12 kohm keeps the follower Vce
below 1.45 V at 2.625 V} 4350 -670 0 0 0.22 0.22 {}
T {Rbleedcomb: 16 kohm, 50 uA, so the follower
current does not hang on the pair base
current} 4350 -270 0 0 0.22 0.22 {}
T {Rzerocomb: 2 kohm puts a zero near 80 MHz
against the pole of the 40 kohm replica base
feed, phase margin 84 deg or more} 4350 -70 0 0 0.22 0.22 {}
T {Ccompcomb: 1 pF dominant pole on comb_node} 4350 130 0 0 0.22 0.22 {}
T {Rcasd: 4.24 kohm, (100 uA + cascode base
current) x Rcasd = 0.45 V below vcc} 5050 -670 0 0 0.22 0.22 {}
T {Mcasd: 10 um hv NMOS takes about 1.4 V, so
Qsinkd stays near 0.6 V} 5030 -470 0 0 0.22 0.22 {}
T {Qsinkd: copy of Qref at 100 uA} 5050 -270 0 0 0.22 0.22 {}
T {Rsinkd: same degeneration as Qref} 5050 -70 0 0 0.22 0.22 {}
T {Rcasc: 4.15 kohm, (100 uA + cascode base
current) x Rcasc = 0.45 V below vcc} 5750 -670 0 0 0.22 0.22 {}
T {Mcasc: 10 um hv NMOS takes about 1.4 V, so
Qsinkc stays near 0.6 V} 5730 -470 0 0 0.22 0.22 {}
T {Qsinkc: copy of Qref at 100 uA} 5750 -270 0 0 0.22 0.22 {}
T {Rsinkc: same degeneration as Qref} 5750 -70 0 0 0.22 0.22 {}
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
N -20 -200 -40 -200 {lab=helper_emitter}
N 20 -170 20 -150 {lab=ref_emitter}
N 20 -200 40 -200 {lab=gnd}
N 0 -30 0 -50 {lab=ref_emitter}
N 0 30 0 50 {lab=gnd}
N 720 -430 720 -450 {lab=helper_collector}
N 680 -400 660 -400 {lab=iref}
N 720 -370 720 -350 {lab=helper_emitter}
N 720 -400 740 -400 {lab=gnd}
N 700 -630 700 -650 {lab=vcc}
N 700 -570 700 -550 {lab=helper_collector}
N 700 -230 700 -250 {lab=helper_emitter}
N 700 -170 700 -150 {lab=gnd}
N 1400 -570 1400 -550 {lab=mirror_gate}
N 1360 -600 1340 -600 {lab=mirror_gate}
N 1400 -630 1400 -650 {lab=vcc}
N 1400 -600 1420 -600 {lab=vcc}
N 1400 -430 1400 -450 {lab=mirror_gate}
N 1400 -370 1400 -350 {lab=copy_collector}
N 1420 -230 1420 -250 {lab=copy_collector}
N 1380 -200 1360 -200 {lab=helper_emitter}
N 1420 -170 1420 -150 {lab=copy_emitter}
N 1420 -200 1440 -200 {lab=gnd}
N 1400 -30 1400 -50 {lab=copy_emitter}
N 1400 30 1400 50 {lab=gnd}
N 2100 -770 2100 -750 {lab=div_node}
N 2060 -800 2040 -800 {lab=mirror_gate}
N 2100 -830 2100 -850 {lab=vcc}
N 2100 -800 2120 -800 {lab=vcc}
N 2100 -630 2100 -650 {lab=div_node}
N 2100 -570 2100 -550 {lab=repdiv_collector}
N 2120 -430 2120 -450 {lab=repdiv_collector}
N 2080 -400 2060 -400 {lab=repdiv_base}
N 2120 -370 2120 -350 {lab=repdiv_emitter}
N 2120 -400 2140 -400 {lab=gnd}
N 2100 -230 2100 -250 {lab=vbdiv}
N 2100 -170 2100 -150 {lab=repdiv_base}
N 2100 -30 2100 -50 {lab=repdiv_emitter}
N 2100 30 2100 50 {lab=gnd}
N 2820 -430 2820 -450 {lab=followdiv_collector}
N 2780 -400 2760 -400 {lab=div_node}
N 2820 -370 2820 -350 {lab=vbdiv}
N 2820 -400 2840 -400 {lab=gnd}
N 2800 -630 2800 -650 {lab=vcc}
N 2800 -570 2800 -550 {lab=followdiv_collector}
N 2800 -230 2800 -250 {lab=vbdiv}
N 2800 -170 2800 -150 {lab=gnd}
N 2800 -30 2800 -50 {lab=div_node}
N 2800 30 2800 50 {lab=div_compensation}
N 2800 170 2800 150 {lab=div_compensation}
N 2800 230 2800 250 {lab=gnd}
N 3500 -770 3500 -750 {lab=comb_node}
N 3460 -800 3440 -800 {lab=mirror_gate}
N 3500 -830 3500 -850 {lab=vcc}
N 3500 -800 3520 -800 {lab=vcc}
N 3500 -630 3500 -650 {lab=comb_node}
N 3500 -570 3500 -550 {lab=repcomb_collector}
N 3520 -430 3520 -450 {lab=repcomb_collector}
N 3480 -400 3460 -400 {lab=repcomb_base}
N 3520 -370 3520 -350 {lab=repcomb_emitter}
N 3520 -400 3540 -400 {lab=gnd}
N 3500 -230 3500 -250 {lab=vbcomb}
N 3500 -170 3500 -150 {lab=repcomb_base}
N 3500 -30 3500 -50 {lab=repcomb_emitter}
N 3500 30 3500 50 {lab=gnd}
N 4220 -430 4220 -450 {lab=followcomb_collector}
N 4180 -400 4160 -400 {lab=comb_node}
N 4220 -370 4220 -350 {lab=vbcomb}
N 4220 -400 4240 -400 {lab=gnd}
N 4200 -630 4200 -650 {lab=vcc}
N 4200 -570 4200 -550 {lab=followcomb_collector}
N 4200 -230 4200 -250 {lab=vbcomb}
N 4200 -170 4200 -150 {lab=gnd}
N 4200 -30 4200 -50 {lab=comb_node}
N 4200 30 4200 50 {lab=comb_compensation}
N 4200 170 4200 150 {lab=comb_compensation}
N 4200 230 4200 250 {lab=gnd}
N 4900 -630 4900 -650 {lab=vcc}
N 4900 -570 4900 -550 {lab=vbcasd}
N 4900 -430 4900 -450 {lab=vbcasd}
N 4860 -400 4840 -400 {lab=iref}
N 4900 -370 4900 -350 {lab=sinkd_collector}
N 4900 -400 4920 -400 {lab=gnd}
N 4920 -230 4920 -250 {lab=sinkd_collector}
N 4880 -200 4860 -200 {lab=helper_emitter}
N 4920 -170 4920 -150 {lab=sinkd_emitter}
N 4920 -200 4940 -200 {lab=gnd}
N 4900 -30 4900 -50 {lab=sinkd_emitter}
N 4900 30 4900 50 {lab=gnd}
N 5600 -630 5600 -650 {lab=vcc}
N 5600 -570 5600 -550 {lab=vbcasc}
N 5600 -430 5600 -450 {lab=vbcasc}
N 5560 -400 5540 -400 {lab=iref}
N 5600 -370 5600 -350 {lab=sinkc_collector}
N 5600 -400 5620 -400 {lab=gnd}
N 5620 -230 5620 -250 {lab=sinkc_collector}
N 5580 -200 5560 -200 {lab=helper_emitter}
N 5620 -170 5620 -150 {lab=sinkc_emitter}
N 5620 -200 5640 -200 {lab=gnd}
N 5600 -30 5600 -50 {lab=sinkc_emitter}
N 5600 30 5600 50 {lab=gnd}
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
C {lab_pin.sym} -40 -200 0 0 {name=l18 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 20 -150 0 0 {name=l19 sig_type=std_logic lab=ref_emitter}
C {lab_pin.sym} 40 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rref
w=1.0u
l=3.60u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -50 0 0 {name=l21 sig_type=std_logic lab=ref_emitter}
C {lab_pin.sym} 0 50 0 0 {name=l22 sig_type=std_logic lab=gnd}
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
l=23.08u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -650 0 0 {name=l27 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -550 0 0 {name=l28 sig_type=std_logic lab=helper_collector}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=Rhelperbleed
w=0.5u
l=38.65u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -250 0 0 {name=l29 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 700 -150 0 0 {name=l30 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 -600 0 0 {name=Mdiode
w=40.00u
l=1.0u
ng=8
m=1
as=9.1000p
ad=7.6000p
ps=53.6400u
pd=43.0400u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1400 -550 0 0 {name=l31 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1340 -600 0 0 {name=l32 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1400 -650 0 0 {name=l33 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1420 -600 0 1 {name=l34 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 1400 -400 0 0 {name=Rcopydrop
w=0.5u
l=7.51u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -450 0 0 {name=l35 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 1400 -350 0 0 {name=l36 sig_type=std_logic lab=copy_collector}
C {sg13g2_pr/npn13G2.sym} 1400 -200 0 0 {name=Qcopy
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 -250 0 0 {name=l37 sig_type=std_logic lab=copy_collector}
C {lab_pin.sym} 1360 -200 0 0 {name=l38 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 1420 -150 0 0 {name=l39 sig_type=std_logic lab=copy_emitter}
C {lab_pin.sym} 1440 -200 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=Rcopy
w=1.0u
l=3.60u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -50 0 0 {name=l41 sig_type=std_logic lab=copy_emitter}
C {lab_pin.sym} 1400 50 0 0 {name=l42 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 -800 0 0 {name=Mdiv
w=188.00u
l=1.0u
ng=38
m=1
as=37.2042p
ad=35.7200p
ps=212.9347u
pd=202.4400u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 2100 -750 0 0 {name=l43 sig_type=std_logic lab=div_node}
C {lab_pin.sym} 2040 -800 0 0 {name=l44 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 2100 -850 0 0 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 -800 0 1 {name=l46 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 2100 -600 0 0 {name=Rdropdiv
w=1.0u
l=3.21u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -650 0 0 {name=l47 sig_type=std_logic lab=div_node}
C {lab_pin.sym} 2100 -550 0 0 {name=l48 sig_type=std_logic lab=repdiv_collector}
C {sg13g2_pr/npn13G2.sym} 2100 -400 0 0 {name=Qrepdiv
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 -450 0 0 {name=l49 sig_type=std_logic lab=repdiv_collector}
C {lab_pin.sym} 2060 -400 0 0 {name=l50 sig_type=std_logic lab=repdiv_base}
C {lab_pin.sym} 2120 -350 0 0 {name=l51 sig_type=std_logic lab=repdiv_emitter}
C {lab_pin.sym} 2140 -400 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=Rrepdivbase
w=1.0u
l=77.54u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -250 0 0 {name=l53 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2100 -150 0 0 {name=l54 sig_type=std_logic lab=repdiv_base}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rrepdivemitter
w=1.4u
l=0.70u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -50 0 0 {name=l55 sig_type=std_logic lab=repdiv_emitter}
C {lab_pin.sym} 2100 50 0 0 {name=l56 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 2800 -400 0 0 {name=Qfollowdiv
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2820 -450 0 0 {name=l57 sig_type=std_logic lab=followdiv_collector}
C {lab_pin.sym} 2760 -400 0 0 {name=l58 sig_type=std_logic lab=div_node}
C {lab_pin.sym} 2820 -350 0 0 {name=l59 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2840 -400 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2800 -600 0 0 {name=Rfollowdiv
w=0.5u
l=13.35u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 -650 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2800 -550 0 0 {name=l62 sig_type=std_logic lab=followdiv_collector}
C {sg13g2_pr/rppd.sym} 2800 -200 0 0 {name=Rbleeddiv
w=0.5u
l=28.92u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 -250 0 0 {name=l63 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 2800 -150 0 0 {name=l64 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=Rzerodiv
w=1.0u
l=1.66u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 -50 0 0 {name=l65 sig_type=std_logic lab=div_node}
C {lab_pin.sym} 2800 50 0 0 {name=l66 sig_type=std_logic lab=div_compensation}
C {sg13g2_pr/cap_cmim.sym} 2800 200 0 0 {name=Ccompdiv
model=cap_cmim
w=25.82u
l=25.82u
m=1
spiceprefix=X
}
C {lab_pin.sym} 2800 150 0 0 {name=l67 sig_type=std_logic lab=div_compensation}
C {lab_pin.sym} 2800 250 0 0 {name=l68 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3480 -800 0 0 {name=Mcomb
w=34.50u
l=1.0u
ng=7
m=1
as=7.2943p
ad=7.2943p
ps=42.3886u
pd=42.3886u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 3500 -750 0 0 {name=l69 sig_type=std_logic lab=comb_node}
C {lab_pin.sym} 3440 -800 0 0 {name=l70 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3500 -850 0 0 {name=l71 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 3520 -800 0 1 {name=l72 sig_type=std_logic lab=vcc}
C {sg13g2_pr/rppd.sym} 3500 -600 0 0 {name=Rdropcomb
w=0.5u
l=8.49u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3500 -650 0 0 {name=l73 sig_type=std_logic lab=comb_node}
C {lab_pin.sym} 3500 -550 0 0 {name=l74 sig_type=std_logic lab=repcomb_collector}
C {sg13g2_pr/npn13G2.sym} 3500 -400 0 0 {name=Qrepcomb
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 3520 -450 0 0 {name=l75 sig_type=std_logic lab=repcomb_collector}
C {lab_pin.sym} 3460 -400 0 0 {name=l76 sig_type=std_logic lab=repcomb_base}
C {lab_pin.sym} 3520 -350 0 0 {name=l77 sig_type=std_logic lab=repcomb_emitter}
C {lab_pin.sym} 3540 -400 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 3500 -200 0 0 {name=Rrepcombbase
w=1.0u
l=154.50u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3500 -250 0 0 {name=l79 sig_type=std_logic lab=vbcomb}
C {lab_pin.sym} 3500 -150 0 0 {name=l80 sig_type=std_logic lab=repcomb_base}
C {sg13g2_pr/rppd.sym} 3500 0 0 0 {name=Rrepcombemitter
w=5.0u
l=0.67u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3500 -50 0 0 {name=l81 sig_type=std_logic lab=repcomb_emitter}
C {lab_pin.sym} 3500 50 0 0 {name=l82 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4200 -400 0 0 {name=Qfollowcomb
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 4220 -450 0 0 {name=l83 sig_type=std_logic lab=followcomb_collector}
C {lab_pin.sym} 4160 -400 0 0 {name=l84 sig_type=std_logic lab=comb_node}
C {lab_pin.sym} 4220 -350 0 0 {name=l85 sig_type=std_logic lab=vbcomb}
C {lab_pin.sym} 4240 -400 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4200 -600 0 0 {name=Rfollowcomb
w=0.5u
l=23.08u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -650 0 0 {name=l87 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4200 -550 0 0 {name=l88 sig_type=std_logic lab=followcomb_collector}
C {sg13g2_pr/rppd.sym} 4200 -200 0 0 {name=Rbleedcomb
w=0.5u
l=30.87u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -250 0 0 {name=l89 sig_type=std_logic lab=vbcomb}
C {lab_pin.sym} 4200 -150 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=Rzerocomb
w=1.0u
l=7.47u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -50 0 0 {name=l91 sig_type=std_logic lab=comb_node}
C {lab_pin.sym} 4200 50 0 0 {name=l92 sig_type=std_logic lab=comb_compensation}
C {sg13g2_pr/cap_cmim.sym} 4200 200 0 0 {name=Ccompcomb
model=cap_cmim
w=25.82u
l=25.82u
m=1
spiceprefix=X
}
C {lab_pin.sym} 4200 150 0 0 {name=l93 sig_type=std_logic lab=comb_compensation}
C {lab_pin.sym} 4200 250 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4900 -600 0 0 {name=Rcasd
w=1.0u
l=16.12u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4900 -650 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 4900 -550 0 0 {name=l96 sig_type=std_logic lab=vbcasd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 -400 0 0 {name=Mcasd
w=10.00u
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
C {lab_pin.sym} 4900 -450 0 0 {name=l97 sig_type=std_logic lab=vbcasd}
C {lab_pin.sym} 4840 -400 0 0 {name=l98 sig_type=std_logic lab=iref}
C {lab_pin.sym} 4900 -350 0 0 {name=l99 sig_type=std_logic lab=sinkd_collector}
C {lab_pin.sym} 4920 -400 0 1 {name=l100 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 4900 -200 0 0 {name=Qsinkd
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 4920 -250 0 0 {name=l101 sig_type=std_logic lab=sinkd_collector}
C {lab_pin.sym} 4860 -200 0 0 {name=l102 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 4920 -150 0 0 {name=l103 sig_type=std_logic lab=sinkd_emitter}
C {lab_pin.sym} 4940 -200 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 4900 0 0 0 {name=Rsinkd
w=1.0u
l=3.60u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4900 -50 0 0 {name=l105 sig_type=std_logic lab=sinkd_emitter}
C {lab_pin.sym} 4900 50 0 0 {name=l106 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 5600 -600 0 0 {name=Rcasc
w=1.0u
l=15.79u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5600 -650 0 0 {name=l107 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 5600 -550 0 0 {name=l108 sig_type=std_logic lab=vbcasc}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 -400 0 0 {name=Mcasc
w=10.00u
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
C {lab_pin.sym} 5600 -450 0 0 {name=l109 sig_type=std_logic lab=vbcasc}
C {lab_pin.sym} 5540 -400 0 0 {name=l110 sig_type=std_logic lab=iref}
C {lab_pin.sym} 5600 -350 0 0 {name=l111 sig_type=std_logic lab=sinkc_collector}
C {lab_pin.sym} 5620 -400 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {sg13g2_pr/npn13G2.sym} 5600 -200 0 0 {name=Qsinkc
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 5620 -250 0 0 {name=l113 sig_type=std_logic lab=sinkc_collector}
C {lab_pin.sym} 5560 -200 0 0 {name=l114 sig_type=std_logic lab=helper_emitter}
C {lab_pin.sym} 5620 -150 0 0 {name=l115 sig_type=std_logic lab=sinkc_emitter}
C {lab_pin.sym} 5640 -200 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=Rsinkc
w=1.0u
l=3.60u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5600 -50 0 0 {name=l117 sig_type=std_logic lab=sinkc_emitter}
C {lab_pin.sym} 5600 50 0 0 {name=l118 sig_type=std_logic lab=gnd}
