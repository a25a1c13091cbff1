v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=ck dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=p1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=p1b dir=out}
B 5 77.5 37.5 82.5 42.5 {name=p1p dir=out}
B 5 77.5 57.5 82.5 62.5 {name=p1pb dir=out}
B 5 77.5 77.5 82.5 82.5 {name=p2 dir=out}
B 5 77.5 97.5 82.5 102.5 {name=p2b dir=out}
B 5 77.5 117.5 82.5 122.5 {name=p2p dir=out}
B 5 77.5 137.5 82.5 142.5 {name=p2pb dir=out}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
T {ck} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
T {en} -55 54 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
T {p1} 55 -6 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
T {p1b} 55 14 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
T {p1p} 55 34 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
T {p1pb} 55 54 0 1 0.2 0.2 {}
L 7 60 80 80 80 {}
T {p2} 55 74 0 1 0.2 0.2 {}
L 7 60 100 80 100 {}
T {p2b} 55 94 0 1 0.2 0.2 {}
L 7 60 120 80 120 {}
T {p2p} 55 114 0 1 0.2 0.2 {}
L 7 60 140 80 140 {}
T {p2pb} 55 134 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 185 0 0 0.2 0.2 {}
