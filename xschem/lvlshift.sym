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
L 4 60 -20 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vddl dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vddh dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=a dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
B 5 77.5 17.5 82.5 22.5 {name=yb dir=out}
L 7 -80 0 -60 0 {}
T {vddl} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {vddh} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
T {a} -55 54 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
T {y} 55 -6 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
T {yb} 55 14 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 105 0 0 0.2 0.2 {}
