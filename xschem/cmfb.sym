v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 97.5 -72.5 102.5 -67.5 {name=vdd dir=inout}
L 4 100 -70 80 -70 {}
T {vdd} 75 -76 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=vss dir=inout}
L 4 100 -50 80 -50 {}
T {vss} 75 -56 0 1 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=outp dir=in}
L 4 -100 -70 -80 -70 {}
T {outp} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=outm dir=in}
L 4 -100 -50 -80 -50 {}
T {outm} -75 -56 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=cmc dir=out}
L 4 100 -30 80 -30 {}
T {cmc} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcm dir=in}
L 4 -100 -30 -80 -30 {}
T {vcm} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbcm dir=in}
L 4 -100 -10 -80 -10 {}
T {vbcm} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=p1 dir=in}
L 4 -100 10 -80 10 {}
T {p1} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=p1b dir=in}
L 4 -100 30 -80 30 {}
T {p1b} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=p2 dir=in}
L 4 -100 50 -80 50 {}
T {p2} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=p2b dir=in}
L 4 -100 70 -80 70 {}
T {p2b} -75 64 0 0 0.2 0.2 {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
T {@symname} -30 -110 0 0 0.25 0.25 {}
T {@name} -30 95 0 0 0.2 0.2 {}
