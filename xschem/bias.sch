v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF to the replica loops and the cascode bases. The sense pins close each replica loop here.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=iref}
C {lab_pin.sym} -380 -300 0 1 {name=l101 sig_type=std_logic lab=iref}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vcc}
C {lab_pin.sym} -420 -260 0 0 {name=l102 sig_type=std_logic lab=vcc}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=gnd}
C {lab_pin.sym} -420 -220 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {opin.sym} -400 -180 0 0 {name=p4 lab=vbdiv}
C {lab_pin.sym} -420 -180 0 0 {name=l104 sig_type=std_logic lab=vbdiv}
C {opin.sym} -400 -140 0 0 {name=p5 lab=vbcomb}
C {lab_pin.sym} -420 -140 0 0 {name=l105 sig_type=std_logic lab=vbcomb}
C {opin.sym} -400 -100 0 0 {name=p6 lab=vbcasd}
C {lab_pin.sym} -420 -100 0 0 {name=l106 sig_type=std_logic lab=vbcasd}
C {opin.sym} -400 -60 0 0 {name=p7 lab=vbcasc}
C {lab_pin.sym} -420 -60 0 0 {name=l107 sig_type=std_logic lab=vbcasc}
C {bias_body.sym} 200 -300 0 0 {name=xbody}
C {lab_pin.sym} 100 -300 0 0 {name=l108 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 -280 0 0 {name=l109 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 -260 0 0 {name=l110 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 -240 0 1 {name=l111 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 300 -220 0 1 {name=l112 sig_type=std_logic lab=vbcomb}
C {lab_pin.sym} 300 -200 0 1 {name=l113 sig_type=std_logic lab=vbcasd}
C {lab_pin.sym} 300 -180 0 1 {name=l114 sig_type=std_logic lab=vbcasc}
C {lab_pin.sym} 100 -160 0 0 {name=l115 sig_type=std_logic lab=vbdiv}
C {lab_pin.sym} 100 -140 0 0 {name=l116 sig_type=std_logic lab=vbcomb}
