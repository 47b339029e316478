v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 240 100 240 {}
L 4 -100 -20 -100 240 {}
L 4 100 -20 100 240 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 110 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=iref dir=in}
T {iref} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vcc dir=inout}
T {vcc} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=gnd dir=inout}
T {gnd} -95 34 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vbdiv dir=out}
T {vbdiv} 95 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=vbcomb dir=out}
T {vbcomb} 95 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=vbcasd dir=out}
T {vbcasd} 95 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=vbcasc dir=out}
T {vbcasc} 95 114 0 1 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=divsense dir=in}
T {divsense} -95 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=combsense dir=in}
T {combsense} -95 154 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=level dir=out}
T {level} 95 174 0 1 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=levelsense dir=in}
T {levelsense} -95 194 0 0 0.15 0.15 {}
