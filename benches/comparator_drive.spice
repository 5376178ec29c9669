* shared drive of the comparator benches: bias, input, clocks through the clock buffers, and loads
* a deck adds the models and the comparator and clkbuf netlists, and steps vd and vpre from its control section

.param tper=200n
.csparam tper={tper}
.param ibias=10u
.param vcm=0.9
.param vd=0
.param vpre=0

vsup vdd 0 {vdd}
vclk vddclk 0 {vdd}

* one bias unit as a diode, fed from the bench
ibn 0 vbn {ibias}
xmbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* input held at vpre through the first decision, then stepped to vd
vinp srcp 0 pwl(0 {vcm+vpre/2} {0.75*tper} {vcm+vpre/2} {0.75*tper+1n} {vcm+vd/2})
vinm srcm 0 pwl(0 {vcm-vpre/2} {0.75*tper} {vcm-vpre/2} {0.75*tper+1n} {vcm-vd/2})
rinp srcp inp 200
rinm srcm inm 200
* the comparator sees the bottom plates of CS, 1.5 pF a side
cinp inp 0 1.5p
cinm inm 0 1.5p

* stage clocks through the clock buffers
vphi1a src1a 0 pulse(0 {vdd} 2.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1 src1 0 pulse(0 {vdd} 4.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 src2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
rphi1a src1a phi1a 100
rphi1 src1 phi1 100
rphi2 src2 phi2 100
xbuf vddclk 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
* the stage's switch loads, measured in the whole stage; they count the comparator's own gates,
* which this bench also holds, so its clocks are a little slower than in the stage
.include clock_loads.spice

xdut vdd 0 inp inm p1a p1ab d db vbn comparator
* reference switch selects and wiring, estimates
cd d 0 20f
cdb db 0 20f
