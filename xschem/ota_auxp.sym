v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -20 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
T {vdd} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
T {vss} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=xp dir=in}
T {xp} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=xn dir=in}
T {xn} -75 54 0 0 0.15 0.15 {}
L 7 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=gnp dir=out}
T {gnp} 75 34 0 1 0.15 0.15 {}
L 7 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=gnn dir=out}
T {gnn} 75 54 0 1 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ibauxn dir=inout}
T {ibauxn} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=pd dir=in}
T {pd} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=pdb dir=in}
T {pdb} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vcmo dir=in}
T {vcmo} -75 134 0 0 0.15 0.15 {}
T {@symname} -30 80 0 0 0.3 0.3 {}
T {@name} -30 -40 0 0 0.2 0.2 {}
