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
B 5 97.5 -32.5 102.5 -27.5 {name=ibias dir=inout}
L 4 100 -30 80 -30 {}
T {ibias} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vbn dir=out}
L 4 100 -10 80 -10 {}
T {vbn} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=vbcn dir=out}
L 4 100 10 80 10 {}
T {vbcn} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=vbcp dir=out}
L 4 100 30 80 30 {}
T {vbcp} 75 24 0 1 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=vbp dir=out}
L 4 100 50 80 50 {}
T {vbp} 75 44 0 1 0.2 0.2 {}
B 5 97.5 67.5 102.5 72.5 {name=vbcm dir=out}
L 4 100 70 80 70 {}
T {vbcm} 75 64 0 1 0.2 0.2 {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
T {@symname} -30 -110 0 0 0.25 0.25 {}
T {@name} -30 95 0 0 0.2 0.2 {}
