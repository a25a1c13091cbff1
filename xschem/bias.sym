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
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=pd dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=pdb dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=fast dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=fastb dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ibmain dir=out}
B 5 77.5 17.5 82.5 22.5 {name=ibauxn dir=out}
B 5 77.5 37.5 82.5 42.5 {name=ibauxp dir=out}
B 5 77.5 57.5 82.5 62.5 {name=ibcm dir=out}
L 7 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
T {pd} -55 34 0 0 0.2 0.2 {}
L 7 -80 60 -60 60 {}
T {pdb} -55 54 0 0 0.2 0.2 {}
L 7 -80 80 -60 80 {}
T {fast} -55 74 0 0 0.2 0.2 {}
L 7 -80 100 -60 100 {}
T {fastb} -55 94 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
T {ibmain} 55 -6 0 1 0.2 0.2 {}
L 7 60 20 80 20 {}
T {ibauxn} 55 14 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
T {ibauxp} 55 34 0 1 0.2 0.2 {}
L 7 60 60 80 60 {}
T {ibcm} 55 54 0 1 0.2 0.2 {}
T {@symname} -30 -40 0 0 0.2 0.2 {}
T {@name} -30 145 0 0 0.2 0.2 {}
