v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 180 80 180 {}
L 4 -80 -20 -80 180 {}
L 4 80 -20 80 180 {}
T {@symname} -40 185 0 0 0.3 0.3 {}
T {@name} -40 -40 0 0 0.3 0.3 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 7 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 7 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=bot dir=inout}
L 7 80 40 100 40 {}
T {bot} 75 34 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=refhi dir=inout}
L 7 -80 0 -100 0 {}
T {refhi} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=reflo dir=inout}
L 7 -80 20 -100 20 {}
T {reflo} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=inout}
L 7 -80 40 -100 40 {}
T {vcm} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p2 dir=in}
L 7 -80 60 -100 60 {}
T {p2} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=p2b dir=in}
L 7 -80 80 -100 80 {}
T {p2b} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=hi dir=in}
L 7 -80 100 -100 100 {}
T {hi} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=hib dir=in}
L 7 -80 120 -100 120 {}
T {hib} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=lo dir=in}
L 7 -80 140 -100 140 {}
T {lo} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=lob dir=in}
L 7 -80 160 -100 160 {}
T {lob} -75 154 0 0 0.2 0.2 {}
