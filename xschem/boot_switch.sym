v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 7 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout}
L 7 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout}
L 7 -100 0 -80 0 {}
T {in} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}
L 7 80 -40 100 -40 {}
T {out} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out dir=out}
L 7 -100 20 -80 20 {}
T {ck} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ck dir=in}
L 7 -100 40 -80 40 {}
T {ckb} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=ckb dir=in}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -80 0 0 0.2 0.2 {}
