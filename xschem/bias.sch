v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {IREF to the replica loops and the cascode bases, and the trim decoder. The sense pins close each replica loop here.} -400 -400 0 0 0.3 0.3 {}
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
C {ipin.sym} -400 -20 0 0 {name=p8 lab=trim0}
C {lab_pin.sym} -380 -20 0 1 {name=l201 sig_type=std_logic lab=trim0}
C {ipin.sym} -400 20 0 0 {name=p9 lab=trim1}
C {lab_pin.sym} -380 20 0 1 {name=l202 sig_type=std_logic lab=trim1}
C {ipin.sym} -400 60 0 0 {name=p10 lab=trim2}
C {lab_pin.sym} -380 60 0 1 {name=l203 sig_type=std_logic lab=trim2}
C {opin.sym} -400 100 0 0 {name=p11 lab=gate1}
C {lab_pin.sym} -420 100 0 0 {name=l204 sig_type=std_logic lab=gate1}
C {opin.sym} -400 140 0 0 {name=p12 lab=gate2}
C {lab_pin.sym} -420 140 0 0 {name=l205 sig_type=std_logic lab=gate2}
C {opin.sym} -400 180 0 0 {name=p13 lab=gate3}
C {lab_pin.sym} -420 180 0 0 {name=l206 sig_type=std_logic lab=gate3}
C {opin.sym} -400 220 0 0 {name=p14 lab=gate4}
C {lab_pin.sym} -420 220 0 0 {name=l207 sig_type=std_logic lab=gate4}
C {opin.sym} -400 260 0 0 {name=p15 lab=gate5}
C {lab_pin.sym} -420 260 0 0 {name=l208 sig_type=std_logic lab=gate5}
C {opin.sym} -400 300 0 0 {name=p16 lab=gate6}
C {lab_pin.sym} -420 300 0 0 {name=l209 sig_type=std_logic lab=gate6}
C {opin.sym} -400 340 0 0 {name=p17 lab=gate7}
C {lab_pin.sym} -420 340 0 0 {name=l210 sig_type=std_logic lab=gate7}
C {lab_pin.sym} 300 -120 0 1 {name=l211 sig_type=std_logic lab=level}
C {lab_pin.sym} 100 -100 0 0 {name=l212 sig_type=std_logic lab=level}
C {trim_decoder.sym} 200 100 0 0 {name=xdecoder}
C {lab_pin.sym} 100 100 0 0 {name=l213 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 100 120 0 0 {name=l214 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 100 140 0 0 {name=l215 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 100 160 0 0 {name=l216 sig_type=std_logic lab=level}
C {lab_pin.sym} 100 180 0 0 {name=l217 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 100 200 0 0 {name=l218 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 100 0 1 {name=l219 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 300 120 0 1 {name=l220 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 300 140 0 1 {name=l221 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 300 160 0 1 {name=l222 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 300 180 0 1 {name=l223 sig_type=std_logic lab=gate5}
C {lab_pin.sym} 300 200 0 1 {name=l224 sig_type=std_logic lab=gate6}
C {lab_pin.sym} 300 220 0 1 {name=l225 sig_type=std_logic lab=gate7}
