v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 80 150 -80 150 {}
L 4 -80 150 -80 -150 {}
L 7 -100 -130 -80 -130 {}
T {vdd} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vdd dir=inout}
L 7 -100 -110 -80 -110 {}
T {vss} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vss dir=inout}
L 7 -100 -90 -80 -90 {}
T {bp} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=bp dir=inout}
L 7 -100 -70 -80 -70 {}
T {bn} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=bn dir=inout}
L 7 80 -130 100 -130 {}
T {xp} 75 -136 0 1 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=xp dir=inout}
L 7 80 -110 100 -110 {}
T {xn} 75 -116 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=xn dir=inout}
L 7 80 -90 100 -90 {}
T {outp} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=outp dir=inout}
L 7 80 -70 100 -70 {}
T {outn} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=outn dir=inout}
L 7 -100 -50 -80 -50 {}
T {vcmi} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vcmi dir=in}
L 7 -100 -30 -80 -30 {}
T {vcmo} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcmo dir=in}
L 7 -100 -10 -80 -10 {}
T {p1} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=p1 dir=in}
L 7 -100 10 -80 10 {}
T {p1b} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=p1b dir=in}
L 7 -100 30 -80 30 {}
T {p1p} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=p1p dir=in}
L 7 -100 50 -80 50 {}
T {p1pb} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=p1pb dir=in}
L 7 -100 70 -80 70 {}
T {p2} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=p2 dir=in}
L 7 -100 90 -80 90 {}
T {p2b} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=p2b dir=in}
L 7 -100 110 -80 110 {}
T {x8} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=x8 dir=in}
L 7 -100 130 -80 130 {}
T {x8b} -75 124 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=x8b dir=in}
T {@symname} -40 155 0 0 0.2 0.2 {}
T {@name} -40 -170 0 0 0.2 0.2 {}
