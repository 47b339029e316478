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
L 4 -100 140 100 140 {}
L 4 -100 -20 -100 140 {}
L 4 100 -20 100 140 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} 110 -40 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=trim0 dir=in}
T {trim0} -95 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=trim1 dir=in}
T {trim1} -95 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=trim2 dir=in}
T {trim2} -95 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=level dir=inout}
T {level} -95 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vcc dir=inout}
T {vcc} -95 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=gnd dir=inout}
T {gnd} -95 94 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=gate1 dir=out}
T {gate1} 95 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=gate2 dir=out}
T {gate2} 95 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=gate3 dir=out}
T {gate3} 95 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=gate4 dir=out}
T {gate4} 95 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=gate5 dir=out}
T {gate5} 95 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=gate6 dir=out}
T {gate6} 95 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=gate7 dir=out}
T {gate7} 95 114 0 1 0.15 0.15 {}
