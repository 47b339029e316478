v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -900 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -380 -900 0 1 {name=l1 sig_type=std_logic lab=iref}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vcc}
C {lab_pin.sym} -420 -860 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 -820 0 0 {name=p3 lab=gnd}
C {lab_pin.sym} -420 -820 0 0 {name=l3 sig_type=std_logic lab=gnd}
C {opin.sym} -400 -780 0 0 {name=p4 lab=vbdiv}
C {lab_pin.sym} -420 -780 0 0 {name=l4 sig_type=std_logic lab=vbdiv}
C {opin.sym} -400 -740 0 0 {name=p5 lab=vbcomb}
C {lab_pin.sym} -420 -740 0 0 {name=l5 sig_type=std_logic lab=vbcomb}
C {opin.sym} -400 -700 0 0 {name=p6 lab=vbcasd}
C {lab_pin.sym} -420 -700 0 0 {name=l6 sig_type=std_logic lab=vbcasd}
C {opin.sym} -400 -660 0 0 {name=p7 lab=vbcasc}
C {lab_pin.sym} -420 -660 0 0 {name=l7 sig_type=std_logic lab=vbcasc}
C {ipin.sym} -400 -620 0 0 {name=p8 lab=divsense}
C {lab_pin.sym} -380 -620 0 1 {name=l8 sig_type=std_logic lab=divsense}
C {ipin.sym} -400 -580 0 0 {name=p9 lab=combsense}
C {lab_pin.sym} -380 -580 0 1 {name=l9 sig_type=std_logic lab=combsense}
T {Reference and beta helper} -60 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=Rdrop
w=0.5u
l=7.51u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 0 -830 0 -850 {lab=iref}
C {lab_pin.sym} 0 -850 0 0 {name=l10 sig_type=std_logic lab=iref}
N 0 -770 0 -750 {lab=ref_collector}
C {lab_pin.sym} 0 -750 0 0 {name=l11 sig_type=std_logic lab=ref_collector}
T {Rdrop: 4 kohm keeps Qref near 1.1 V and not at two Vbe} 60 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -540 0 0 {name=Qref
model=npn13G2
spiceprefix=X
Nx=1
}
N 20 -570 20 -590 {lab=ref_collector}
C {lab_pin.sym} 20 -590 0 0 {name=l12 sig_type=std_logic lab=ref_collector}
N -20 -540 -40 -540 {lab=helper_emitter}
C {lab_pin.sym} -40 -540 0 0 {name=l13 sig_type=std_logic lab=helper_emitter}
N 20 -510 20 -490 {lab=ref_emitter}
C {lab_pin.sym} 20 -490 0 0 {name=l14 sig_type=std_logic lab=ref_emitter}
N 20 -540 40 -540 {lab=gnd}
C {lab_pin.sym} 40 -540 0 1 {name=l15 sig_type=std_logic lab=gnd}
T {Qref: 100 uA per Nx} 60 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=Rref
w=1.0u
l=1.66u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 0 -310 0 -330 {lab=ref_emitter}
C {lab_pin.sym} 0 -330 0 0 {name=l16 sig_type=std_logic lab=ref_emitter}
N 0 -250 0 -230 {lab=gnd}
C {lab_pin.sym} 0 -230 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {Rref: 500 ohm ballast, 50 mV} 60 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -800 0 0 {name=Rhelper
w=0.5u
l=97.03u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 700 -830 700 -850 {lab=vcc}
C {lab_pin.sym} 700 -850 0 0 {name=l18 sig_type=std_logic lab=vcc}
N 700 -770 700 -750 {lab=helper_collector}
C {lab_pin.sym} 700 -750 0 0 {name=l19 sig_type=std_logic lab=helper_collector}
T {Rhelper: 50 kohm keeps the helper below 1.45 V at 2.625 V} 760 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 700 -540 0 0 {name=Qhelper
model=npn13G2
spiceprefix=X
Nx=1
}
N 720 -570 720 -590 {lab=helper_collector}
C {lab_pin.sym} 720 -590 0 0 {name=l20 sig_type=std_logic lab=helper_collector}
N 680 -540 660 -540 {lab=iref}
C {lab_pin.sym} 660 -540 0 0 {name=l21 sig_type=std_logic lab=iref}
N 720 -510 720 -490 {lab=helper_emitter}
C {lab_pin.sym} 720 -490 0 0 {name=l22 sig_type=std_logic lab=helper_emitter}
N 720 -540 740 -540 {lab=gnd}
C {lab_pin.sym} 740 -540 0 1 {name=l23 sig_type=std_logic lab=gnd}
T {Qhelper: about 11 uA, for a low V(iref)} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -280 0 0 {name=Rhelperbleed
w=0.5u
l=155.4u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 700 -310 700 -330 {lab=helper_emitter}
C {lab_pin.sym} 700 -330 0 0 {name=l24 sig_type=std_logic lab=helper_emitter}
N 700 -250 700 -230 {lab=gnd}
C {lab_pin.sym} 700 -230 0 0 {name=l25 sig_type=std_logic lab=gnd}
T {Rhelperbleed: 80 kohm} 760 -300 0 0 0.2 0.2 {}
T {PMOS mirror} 1340 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -800 0 0 {name=Mdiode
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
N 1420 -770 1420 -750 {lab=mirror_gate}
C {lab_pin.sym} 1420 -750 0 0 {name=l26 sig_type=std_logic lab=mirror_gate}
N 1380 -800 1360 -800 {lab=mirror_gate}
C {lab_pin.sym} 1360 -800 0 0 {name=l27 sig_type=std_logic lab=mirror_gate}
N 1420 -830 1420 -850 {lab=vcc}
C {lab_pin.sym} 1420 -850 0 0 {name=l28 sig_type=std_logic lab=vcc}
N 1420 -800 1440 -800 {lab=vcc}
C {lab_pin.sym} 1440 -800 0 1 {name=l29 sig_type=std_logic lab=vcc}
T {Mdiode: 8 x 5 um at 100 uA, L = 1 um for 1.5 % over the corners} 1460 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -540 0 0 {name=Rcopydrop
w=0.5u
l=7.51u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 1400 -570 1400 -590 {lab=mirror_gate}
C {lab_pin.sym} 1400 -590 0 0 {name=l30 sig_type=std_logic lab=mirror_gate}
N 1400 -510 1400 -490 {lab=copy_collector}
C {lab_pin.sym} 1400 -490 0 0 {name=l31 sig_type=std_logic lab=copy_collector}
T {Rcopydrop: 4 kohm keeps Qcopy below 1.45 V} 1460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 -280 0 0 {name=Qcopy
model=npn13G2
spiceprefix=X
Nx=1
}
N 1420 -310 1420 -330 {lab=copy_collector}
C {lab_pin.sym} 1420 -330 0 0 {name=l32 sig_type=std_logic lab=copy_collector}
N 1380 -280 1360 -280 {lab=helper_emitter}
C {lab_pin.sym} 1360 -280 0 0 {name=l33 sig_type=std_logic lab=helper_emitter}
N 1420 -250 1420 -230 {lab=copy_emitter}
C {lab_pin.sym} 1420 -230 0 0 {name=l34 sig_type=std_logic lab=copy_emitter}
N 1420 -280 1440 -280 {lab=gnd}
C {lab_pin.sym} 1440 -280 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 -20 0 0 {name=Rcopy
w=1.0u
l=1.66u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 1400 -50 1400 -70 {lab=copy_emitter}
C {lab_pin.sym} 1400 -70 0 0 {name=l36 sig_type=std_logic lab=copy_emitter}
N 1400 10 1400 30 {lab=gnd}
C {lab_pin.sym} 1400 30 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {Rcopy: same ballast as Qref} 1460 -40 0 0 0.2 0.2 {}
T {Q1 replica loop} 2040 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -800 0 0 {name=Mdiv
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
N 2120 -770 2120 -750 {lab=div_node}
C {lab_pin.sym} 2120 -750 0 0 {name=l38 sig_type=std_logic lab=div_node}
N 2080 -800 2060 -800 {lab=comb_gate}
C {lab_pin.sym} 2060 -800 0 0 {name=l39 sig_type=std_logic lab=comb_gate}
N 2120 -830 2120 -850 {lab=vcc}
C {lab_pin.sym} 2120 -850 0 0 {name=l40 sig_type=std_logic lab=vcc}
N 2120 -800 2140 -800 {lab=vcc}
C {lab_pin.sym} 2140 -800 0 1 {name=l41 sig_type=std_logic lab=vcc}
T {Mdiv: 37.6 fingers' width, 470 uA} 2160 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -540 0 0 {name=Rdropdiv
w=1.0u
l=3.21u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 2100 -570 2100 -590 {lab=div_node}
C {lab_pin.sym} 2100 -590 0 0 {name=l42 sig_type=std_logic lab=div_node}
N 2100 -510 2100 -490 {lab=repdiv_collector}
C {lab_pin.sym} 2100 -490 0 0 {name=l43 sig_type=std_logic lab=repdiv_collector}
T {Rdropdiv: 900 ohm, replica at Q1's Vce and self-heating} 2160 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 -280 0 0 {name=Qrepdiv
model=npn13G2
spiceprefix=X
Nx=1
}
N 2120 -310 2120 -330 {lab=repdiv_collector}
C {lab_pin.sym} 2120 -330 0 0 {name=l44 sig_type=std_logic lab=repdiv_collector}
N 2080 -280 2060 -280 {lab=repdiv_base}
C {lab_pin.sym} 2060 -280 0 0 {name=l45 sig_type=std_logic lab=repdiv_base}
N 2120 -250 2120 -230 {lab=repdiv_emitter}
C {lab_pin.sym} 2120 -230 0 0 {name=l46 sig_type=std_logic lab=repdiv_emitter}
N 2120 -280 2140 -280 {lab=gnd}
C {lab_pin.sym} 2140 -280 0 1 {name=l47 sig_type=std_logic lab=gnd}
T {Qrepdiv: Nx 1 against Q1's 10} 2160 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -20 0 0 {name=Rrepdivbase
w=1.0u
l=77.54u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 2100 -50 2100 -70 {lab=divsense}
C {lab_pin.sym} 2100 -70 0 0 {name=l48 sig_type=std_logic lab=divsense}
N 2100 10 2100 30 {lab=repdiv_base}
C {lab_pin.sym} 2100 30 0 0 {name=l49 sig_type=std_logic lab=repdiv_base}
T {Rrepdivbase: 20.1 kohm, 10 x Q1's base feed} 2160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 240 0 0 {name=Rrepdivemitter
w=1.4u
l=0.70u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 2100 210 2100 190 {lab=repdiv_emitter}
C {lab_pin.sym} 2100 190 0 0 {name=l50 sig_type=std_logic lab=repdiv_emitter}
N 2100 270 2100 290 {lab=gnd}
C {lab_pin.sym} 2100 290 0 0 {name=l51 sig_type=std_logic lab=gnd}
T {Rrepdivemitter: 180 ohm, Re scaled by 10} 2160 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -800 0 0 {name=Rfollowdiv
w=0.5u
l=13.35u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 2800 -830 2800 -850 {lab=vcc}
C {lab_pin.sym} 2800 -850 0 0 {name=l52 sig_type=std_logic lab=vcc}
N 2800 -770 2800 -750 {lab=followdiv_collector}
C {lab_pin.sym} 2800 -750 0 0 {name=l53 sig_type=std_logic lab=followdiv_collector}
T {Rfollowdiv: 7 kohm} 2860 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2800 -540 0 0 {name=Qfollowdiv
model=npn13G2
spiceprefix=X
Nx=1
}
N 2820 -570 2820 -590 {lab=followdiv_collector}
C {lab_pin.sym} 2820 -590 0 0 {name=l54 sig_type=std_logic lab=followdiv_collector}
N 2780 -540 2760 -540 {lab=div_node}
C {lab_pin.sym} 2760 -540 0 0 {name=l55 sig_type=std_logic lab=div_node}
N 2820 -510 2820 -490 {lab=vbdiv}
C {lab_pin.sym} 2820 -490 0 0 {name=l56 sig_type=std_logic lab=vbdiv}
N 2820 -540 2840 -540 {lab=gnd}
C {lab_pin.sym} 2840 -540 0 1 {name=l57 sig_type=std_logic lab=gnd}
T {Qfollowdiv: beta helper, about 70 uA} 2860 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -280 0 0 {name=Rbleeddiv
w=0.5u
l=28.92u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 2800 -310 2800 -330 {lab=vbdiv}
C {lab_pin.sym} 2800 -330 0 0 {name=l58 sig_type=std_logic lab=vbdiv}
N 2800 -250 2800 -230 {lab=gnd}
C {lab_pin.sym} 2800 -230 0 0 {name=l59 sig_type=std_logic lab=gnd}
T {Rbleeddiv: 15 kohm} 2860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -20 0 0 {name=Rzerodiv
w=1.0u
l=1.66u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 2800 -50 2800 -70 {lab=div_node}
C {lab_pin.sym} 2800 -70 0 0 {name=l60 sig_type=std_logic lab=div_node}
N 2800 10 2800 30 {lab=div_compensation}
C {lab_pin.sym} 2800 30 0 0 {name=l61 sig_type=std_logic lab=div_compensation}
T {Rzerodiv: 500 ohm zero} 2860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 240 0 0 {name=Ccompdiv
model=cap_cmim
w=25.82u
l=25.82u
m=1
spiceprefix=X
}
N 2800 210 2800 190 {lab=div_compensation}
C {lab_pin.sym} 2800 190 0 0 {name=l62 sig_type=std_logic lab=div_compensation}
N 2800 270 2800 290 {lab=gnd}
C {lab_pin.sym} 2800 290 0 0 {name=l63 sig_type=std_logic lab=gnd}
T {Ccompdiv: 1 pF dominant pole} 2860 220 0 0 0.2 0.2 {}
T {Pair replica loop} 3440 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 -800 0 0 {name=Mcomb
w=43.20u
l=1.0u
ng=9
m=1
as=8.9280p
ad=8.9280p
ps=51.7200u
pd=51.7200u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 3520 -770 3520 -750 {lab=comb_node}
C {lab_pin.sym} 3520 -750 0 0 {name=l64 sig_type=std_logic lab=comb_node}
N 3480 -800 3460 -800 {lab=comb_gate}
C {lab_pin.sym} 3460 -800 0 0 {name=l65 sig_type=std_logic lab=comb_gate}
N 3520 -830 3520 -850 {lab=vcc}
C {lab_pin.sym} 3520 -850 0 0 {name=l66 sig_type=std_logic lab=vcc}
N 3520 -800 3540 -800 {lab=vcc}
C {lab_pin.sym} 3540 -800 0 1 {name=l67 sig_type=std_logic lab=vcc}
T {Mcomb: 9 fingers of 4.8 um, 108 uA into the pair's replica, 4.3 mA a side at 27 C} 3560 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 -540 0 0 {name=Rdropcomb
w=0.5u
l=8.49u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 3500 -570 3500 -590 {lab=comb_node}
C {lab_pin.sym} 3500 -590 0 0 {name=l68 sig_type=std_logic lab=comb_node}
N 3500 -510 3500 -490 {lab=repcomb_collector}
C {lab_pin.sym} 3500 -490 0 0 {name=l69 sig_type=std_logic lab=repcomb_collector}
T {Rdropcomb: 4.5 kohm} 3560 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3500 -280 0 0 {name=Qrepcomb
model=npn13G2
spiceprefix=X
Nx=1
}
N 3520 -310 3520 -330 {lab=repcomb_collector}
C {lab_pin.sym} 3520 -330 0 0 {name=l70 sig_type=std_logic lab=repcomb_collector}
N 3480 -280 3460 -280 {lab=repcomb_base}
C {lab_pin.sym} 3460 -280 0 0 {name=l71 sig_type=std_logic lab=repcomb_base}
N 3520 -250 3520 -230 {lab=repcomb_emitter}
C {lab_pin.sym} 3520 -230 0 0 {name=l72 sig_type=std_logic lab=repcomb_emitter}
N 3520 -280 3540 -280 {lab=gnd}
C {lab_pin.sym} 3540 -280 0 1 {name=l73 sig_type=std_logic lab=gnd}
T {Qrepcomb: Nx 1 against one side's 40} 3560 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 -20 0 0 {name=Rrepcombbase
w=1.0u
l=154.50u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 3500 -50 3500 -70 {lab=combsense}
C {lab_pin.sym} 3500 -70 0 0 {name=l74 sig_type=std_logic lab=combsense}
N 3500 10 3500 30 {lab=repcomb_base}
C {lab_pin.sym} 3500 30 0 0 {name=l75 sig_type=std_logic lab=repcomb_base}
T {Rrepcombbase: 40 kohm, 40 x the base feed} 3560 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3500 240 0 0 {name=Rrepcombemitter
w=5.0u
l=0.67u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 3500 210 3500 190 {lab=repcomb_emitter}
C {lab_pin.sym} 3500 190 0 0 {name=l76 sig_type=std_logic lab=repcomb_emitter}
N 3500 270 3500 290 {lab=gnd}
C {lab_pin.sym} 3500 290 0 0 {name=l77 sig_type=std_logic lab=gnd}
T {Rrepcombemitter: 49 ohm, 40 x 1.22 ohm of Le and Lc} 3560 220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -800 0 0 {name=Rfollowcomb
w=0.5u
l=23.08u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 4200 -830 4200 -850 {lab=vcc}
C {lab_pin.sym} 4200 -850 0 0 {name=l78 sig_type=std_logic lab=vcc}
N 4200 -770 4200 -750 {lab=followcomb_collector}
C {lab_pin.sym} 4200 -750 0 0 {name=l79 sig_type=std_logic lab=followcomb_collector}
T {Rfollowcomb: 12 kohm} 4260 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4200 -540 0 0 {name=Qfollowcomb
model=npn13G2
spiceprefix=X
Nx=1
}
N 4220 -570 4220 -590 {lab=followcomb_collector}
C {lab_pin.sym} 4220 -590 0 0 {name=l80 sig_type=std_logic lab=followcomb_collector}
N 4180 -540 4160 -540 {lab=comb_node}
C {lab_pin.sym} 4160 -540 0 0 {name=l81 sig_type=std_logic lab=comb_node}
N 4220 -510 4220 -490 {lab=vbcomb}
C {lab_pin.sym} 4220 -490 0 0 {name=l82 sig_type=std_logic lab=vbcomb}
N 4220 -540 4240 -540 {lab=gnd}
C {lab_pin.sym} 4240 -540 0 1 {name=l83 sig_type=std_logic lab=gnd}
T {Qfollowcomb: beta helper, about 60 uA} 4260 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -280 0 0 {name=Rbleedcomb
w=0.5u
l=30.87u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 4200 -310 4200 -330 {lab=vbcomb}
C {lab_pin.sym} 4200 -330 0 0 {name=l84 sig_type=std_logic lab=vbcomb}
N 4200 -250 4200 -230 {lab=gnd}
C {lab_pin.sym} 4200 -230 0 0 {name=l85 sig_type=std_logic lab=gnd}
T {Rbleedcomb: 16 kohm} 4260 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -20 0 0 {name=Rzerocomb
w=1.0u
l=7.47u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 4200 -50 4200 -70 {lab=comb_node}
C {lab_pin.sym} 4200 -70 0 0 {name=l86 sig_type=std_logic lab=comb_node}
N 4200 10 4200 30 {lab=comb_compensation}
C {lab_pin.sym} 4200 30 0 0 {name=l87 sig_type=std_logic lab=comb_compensation}
T {Rzerocomb: 2 kohm zero near 80 MHz} 4260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 240 0 0 {name=Ccompcomb
model=cap_cmim
w=25.82u
l=25.82u
m=1
spiceprefix=X
}
N 4200 210 4200 190 {lab=comb_compensation}
C {lab_pin.sym} 4200 190 0 0 {name=l88 sig_type=std_logic lab=comb_compensation}
N 4200 270 4200 290 {lab=gnd}
C {lab_pin.sym} 4200 290 0 0 {name=l89 sig_type=std_logic lab=gnd}
T {Ccompcomb: 1 pF dominant pole} 4260 220 0 0 0.2 0.2 {}
T {Divider cascode base} 4840 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -800 0 0 {name=Mcasd
w=80.00u
l=1.0u
ng=16
m=1
as=16.7000p
ad=15.2000p
ps=96.6800u
pd=86.0800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 4920 -770 4920 -750 {lab=vbcasd}
C {lab_pin.sym} 4920 -750 0 0 {name=l90 sig_type=std_logic lab=vbcasd}
N 4880 -800 4860 -800 {lab=mirror_gate}
C {lab_pin.sym} 4860 -800 0 0 {name=l91 sig_type=std_logic lab=mirror_gate}
N 4920 -830 4920 -850 {lab=vcc}
C {lab_pin.sym} 4920 -850 0 0 {name=l92 sig_type=std_logic lab=vcc}
N 4920 -800 4940 -800 {lab=vcc}
C {lab_pin.sym} 4940 -800 0 1 {name=l93 sig_type=std_logic lab=vcc}
T {Mcasd: 200 uA} 4960 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 4900 -540 0 0 {name=Qcasd
model=npn13G2
spiceprefix=X
Nx=1
}
N 4920 -570 4920 -590 {lab=vbcasd}
C {lab_pin.sym} 4920 -590 0 0 {name=l94 sig_type=std_logic lab=vbcasd}
N 4880 -540 4860 -540 {lab=vbcasd}
C {lab_pin.sym} 4860 -540 0 0 {name=l95 sig_type=std_logic lab=vbcasd}
N 4920 -510 4920 -490 {lab=tapd}
C {lab_pin.sym} 4920 -490 0 0 {name=l96 sig_type=std_logic lab=tapd}
N 4920 -540 4940 -540 {lab=gnd}
C {lab_pin.sym} 4940 -540 0 1 {name=l97 sig_type=std_logic lab=gnd}
T {Qcasd: diode, stands for Q2's Vbe} 4960 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 -280 0 0 {name=Rtopd
w=1.0u
l=35.77u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 4900 -310 4900 -330 {lab=vcc}
C {lab_pin.sym} 4900 -330 0 0 {name=l98 sig_type=std_logic lab=vcc}
N 4900 -250 4900 -230 {lab=tapd}
C {lab_pin.sym} 4900 -230 0 0 {name=l99 sig_type=std_logic lab=tapd}
T {Rtopd: 9.3 kohm} 4960 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4900 -20 0 0 {name=Rbotd
w=1.0u
l=15.38u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 4900 -50 4900 -70 {lab=tapd}
C {lab_pin.sym} 4900 -70 0 0 {name=l100 sig_type=std_logic lab=tapd}
N 4900 10 4900 30 {lab=gnd}
C {lab_pin.sym} 4900 30 0 0 {name=l101 sig_type=std_logic lab=gnd}
T {Rbotd: 4.0 kohm} 4960 -40 0 0 0.2 0.2 {}
T {Combiner cascode base} 5540 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -800 0 0 {name=Mcasc
w=80.00u
l=1.0u
ng=16
m=1
as=16.7000p
ad=15.2000p
ps=96.6800u
pd=86.0800u
model=sg13_hv_pmos
spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
}
N 5620 -770 5620 -750 {lab=vbcasc}
C {lab_pin.sym} 5620 -750 0 0 {name=l102 sig_type=std_logic lab=vbcasc}
N 5580 -800 5560 -800 {lab=mirror_gate}
C {lab_pin.sym} 5560 -800 0 0 {name=l103 sig_type=std_logic lab=mirror_gate}
N 5620 -830 5620 -850 {lab=vcc}
C {lab_pin.sym} 5620 -850 0 0 {name=l104 sig_type=std_logic lab=vcc}
N 5620 -800 5640 -800 {lab=vcc}
C {lab_pin.sym} 5640 -800 0 1 {name=l105 sig_type=std_logic lab=vcc}
T {Mcasc: 200 uA} 5660 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 -540 0 0 {name=Qcasc
model=npn13G2
spiceprefix=X
Nx=1
}
N 5620 -570 5620 -590 {lab=vbcasc}
C {lab_pin.sym} 5620 -590 0 0 {name=l106 sig_type=std_logic lab=vbcasc}
N 5580 -540 5560 -540 {lab=vbcasc}
C {lab_pin.sym} 5560 -540 0 0 {name=l107 sig_type=std_logic lab=vbcasc}
N 5620 -510 5620 -490 {lab=tapc}
C {lab_pin.sym} 5620 -490 0 0 {name=l108 sig_type=std_logic lab=tapc}
N 5620 -540 5640 -540 {lab=gnd}
C {lab_pin.sym} 5640 -540 0 1 {name=l109 sig_type=std_logic lab=gnd}
T {Qcasc: diode, stands for Q6's Vbe} 5660 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 -280 0 0 {name=Rtopc
w=1.0u
l=26.92u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 5600 -310 5600 -330 {lab=vcc}
C {lab_pin.sym} 5600 -330 0 0 {name=l110 sig_type=std_logic lab=vcc}
N 5600 -250 5600 -230 {lab=tapc}
C {lab_pin.sym} 5600 -230 0 0 {name=l111 sig_type=std_logic lab=tapc}
T {Rtopc: 7.0 kohm} 5660 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 -20 0 0 {name=Rbotc
w=1.0u
l=12.31u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 5600 -50 5600 -70 {lab=tapc}
C {lab_pin.sym} 5600 -70 0 0 {name=l112 sig_type=std_logic lab=tapc}
N 5600 10 5600 30 {lab=gnd}
C {lab_pin.sym} 5600 30 0 0 {name=l113 sig_type=std_logic lab=gnd}
T {Rbotc: 3.2 kohm} 5660 -40 0 0 0.2 0.2 {}
T {Currents rising with temperature} 6240 -1000 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -800 0 0 {name=Mcopyc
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
N 6320 -770 6320 -750 {lab=ptat_diode}
C {lab_pin.sym} 6320 -750 0 0 {name=l901 sig_type=std_logic lab=ptat_diode}
N 6280 -800 6260 -800 {lab=mirror_gate}
C {lab_pin.sym} 6260 -800 0 0 {name=l902 sig_type=std_logic lab=mirror_gate}
N 6320 -830 6320 -850 {lab=vcc}
C {lab_pin.sym} 6320 -850 0 0 {name=l903 sig_type=std_logic lab=vcc}
N 6320 -800 6340 -800 {lab=vcc}
C {lab_pin.sym} 6340 -800 0 1 {name=l904 sig_type=std_logic lab=vcc}
T {Mcopyc: a copy of IREF into the diode} 6360 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6300 -540 0 0 {name=Qptatd
model=npn13G2
spiceprefix=X
Nx=1
}
N 6320 -570 6320 -590 {lab=ptat_diode}
C {lab_pin.sym} 6320 -590 0 0 {name=l905 sig_type=std_logic lab=ptat_diode}
N 6280 -540 6260 -540 {lab=ptat_diode}
C {lab_pin.sym} 6260 -540 0 0 {name=l906 sig_type=std_logic lab=ptat_diode}
N 6320 -510 6320 -490 {lab=ptat_sil}
C {lab_pin.sym} 6320 -490 0 0 {name=l907 sig_type=std_logic lab=ptat_sil}
N 6320 -540 6340 -540 {lab=gnd}
C {lab_pin.sym} 6340 -540 0 1 {name=l908 sig_type=std_logic lab=gnd}
T {Qptatd: its Vbe cancels Qptato's} 6360 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 6300 -280 0 0 {name=Rptatsil
w=0.5u
l=141.6u
model=rsil
body=gnd
spiceprefix=X
b=0
m=1
}
N 6300 -310 6300 -330 {lab=ptat_sil}
C {lab_pin.sym} 6300 -330 0 0 {name=l909 sig_type=std_logic lab=ptat_sil}
N 6300 -250 6300 -230 {lab=gnd}
C {lab_pin.sym} 6300 -230 0 0 {name=l910 sig_type=std_logic lab=gnd}
T {Rptatsil: 2 kohm of rsil, +3100 ppm/K, 0.2 V at IREF} 6360 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 6800 -540 0 0 {name=Qptato
model=npn13G2
spiceprefix=X
Nx=1
}
N 6820 -570 6820 -590 {lab=ptat_collector}
C {lab_pin.sym} 6820 -590 0 0 {name=l911 sig_type=std_logic lab=ptat_collector}
N 6780 -540 6760 -540 {lab=ptat_diode}
C {lab_pin.sym} 6760 -540 0 0 {name=l912 sig_type=std_logic lab=ptat_diode}
N 6820 -510 6820 -490 {lab=ptat_ppd}
C {lab_pin.sym} 6820 -490 0 0 {name=l913 sig_type=std_logic lab=ptat_ppd}
N 6820 -540 6840 -540 {lab=gnd}
C {lab_pin.sym} 6840 -540 0 1 {name=l914 sig_type=std_logic lab=gnd}
T {Qptato: carries IREF x Rptatsil / Rptatppd} 6860 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6800 -280 0 0 {name=Rptatppd
w=0.5u
l=3.58u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 6800 -310 6800 -330 {lab=ptat_ppd}
C {lab_pin.sym} 6800 -330 0 0 {name=l915 sig_type=std_logic lab=ptat_ppd}
N 6800 -250 6800 -230 {lab=gnd}
C {lab_pin.sym} 6800 -230 0 0 {name=l916 sig_type=std_logic lab=gnd}
T {Rptatppd: 2 kohm of rppd, +100 ppm/K} 6860 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6800 -800 0 0 {name=Mdiodec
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
N 6820 -770 6820 -750 {lab=comb_gate}
C {lab_pin.sym} 6820 -750 0 0 {name=l917 sig_type=std_logic lab=comb_gate}
N 6780 -800 6760 -800 {lab=comb_gate}
C {lab_pin.sym} 6760 -800 0 0 {name=l918 sig_type=std_logic lab=comb_gate}
N 6820 -830 6820 -850 {lab=vcc}
C {lab_pin.sym} 6820 -850 0 0 {name=l919 sig_type=std_logic lab=vcc}
N 6820 -800 6840 -800 {lab=vcc}
C {lab_pin.sym} 6840 -800 0 1 {name=l920 sig_type=std_logic lab=vcc}
T {Mdiodec: the replica mirrors' diode, as Mdiode} 6860 -820 0 0 0.2 0.2 {}
T {The pair's and Q1's mirrors run from IREF x Rsil/Rppd, which rises about 3000 ppm/K, so gm
holds over temperature where a constant current would lose 3 dB from -20 to 85 C. For Q1 this
also keeps the antenna power at 85 C, at a class-AB angle of about 265 degrees there.} 6240 -1200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 7300 -540 0 0 {name=Rptatdrop
w=0.5u
l=3.58u
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
N 7300 -570 7300 -590 {lab=comb_gate}
C {lab_pin.sym} 7300 -590 0 0 {name=l990 sig_type=std_logic lab=comb_gate}
N 7300 -510 7300 -490 {lab=ptat_collector}
C {lab_pin.sym} 7300 -490 0 0 {name=l991 sig_type=std_logic lab=ptat_collector}
T {Rptatdrop: 2 kohm keeps Qptato below 1.45 V} 7360 -560 0 0 0.2 0.2 {}
