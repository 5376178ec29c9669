* drive of the threshold bench. The deck adds the models and the threshold, clkbuf and bias netlists,
* and steps r1hi, r1lo, prehi and prelo from its control section.

.param tper=200n
.csparam tper={tper}
.param ibias=10u
.param vcm=0.9
.param r1hi=0.25
.param r1lo=-0.25
.param prehi=0.25
.param prelo=-0.25

vsup vdd 0 {vdd}
vclk vddclk 0 {vdd}
vbias vddbias 0 {vdd}

* references and common mode through 50 ohm
vref2p ref2p_src 0 1.4
vref2m ref2m_src 0 0.4
vvcm vcm_src 0 {vcm}
rref2p ref2p_src ref2p 50
rref2m ref2m_src ref2m 50
rvcm vcm_src vcm 50
xladder ref2p ref2m thhi thlo 0 threshold_ladder

* the second stage's own bias generator, fed from a bench sink
xbias vddbias 0 ibias vbn vbcn vbcp vbp vbcm bias
isink ibias 0 {ibias}

* residue about vcm, held at pre through the first decision and then stepped. Each comparator has a source
* of its own, so both thresholds are searched in one run.
vhip hisrcp vcm pwl(0 {prehi/2} {0.75*tper} {prehi/2} {0.75*tper+1n} {r1hi/2})
vhim hisrcm vcm pwl(0 {-prehi/2} {0.75*tper} {-prehi/2} {0.75*tper+1n} {-r1hi/2})
vlop losrcp vcm pwl(0 {prelo/2} {0.75*tper} {prelo/2} {0.75*tper+1n} {r1lo/2})
vlom losrcm vcm pwl(0 {-prelo/2} {0.75*tper} {-prelo/2} {0.75*tper+1n} {-r1lo/2})

* on-resistance of the bootstrapped switch into the bottom plates of CS, 0.75 pF + 0.75 pF a side
rhip hisrcp hip 70
rhim hisrcm him 70
rlop losrcp lop 70
rlom losrcm lom 70
chip hip 0 1.5p
chim him 0 1.5p
clop lop 0 1.5p
clom lom 0 1.5p

* second-stage clocks: its phi1a is the system's phi2a, and the bench starts its period there
vphi1a src1a 0 pulse(0 {vdd} 2.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1 src1 0 pulse(0 {vdd} 4.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 src2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
rphi1a src1a phi1a 100
rphi1 src1 phi1 100
rphi2 src2 phi2 100
xbuf vddclk 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf
.include clock_loads.spice

xhi vdd 0 hip him thhi thlo p1a p1ab dhi dbhi vbn threshold
xlo vdd 0 lop lom thlo thhi p1a p1ab dlo dblo vbn threshold

* reference switch selects and wiring, estimates
cdhi dhi 0 20f
cdbhi dbhi 0 20f
cdlo dlo 0 20f
cdblo dblo 0 20f
