v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=botp dir=in}
L 4 -80 -60 -60 -60 {}
T {botp} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=botm dir=in}
L 4 -80 -40 -60 -40 {}
T {botm} -55 -46 0 0 0.2 0.2 {}
B 5 77.5 -22.5 82.5 -17.5 {name=sumn dir=inout}
L 4 80 -20 60 -20 {}
T {sumn} 55 -26 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=sump dir=inout}
L 4 80 0 60 0 {}
T {sump} 55 -6 0 1 0.2 0.2 {}
B 5 77.5 17.5 82.5 22.5 {name=fbp dir=inout}
L 4 80 20 60 20 {}
T {fbp} 55 14 0 1 0.2 0.2 {}
B 5 77.5 37.5 82.5 42.5 {name=fbm dir=inout}
L 4 80 40 60 40 {}
T {fbm} 55 34 0 1 0.2 0.2 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 80 60 60 60 {}
T {vss} 55 54 0 1 0.2 0.2 {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
T {@symname} -30 -100 0 0 0.25 0.25 {}
T {@name} -30 85 0 0 0.2 0.2 {}
