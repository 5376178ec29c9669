v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 60 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 90 0 0 {name=p4 lab=inm}
C {opin.sym} -600 120 0 0 {name=p5 lab=outp}
C {opin.sym} -600 150 0 0 {name=p6 lab=outm}
C {ipin.sym} -600 180 0 0 {name=p7 lab=cmc}
C {ipin.sym} -600 210 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 240 0 0 {name=p9 lab=vbcn}
C {ipin.sym} -600 270 0 0 {name=p10 lab=vbcp}
C {ipin.sym} -600 300 0 0 {name=p11 lab=vbp}
T {pmos loads} -40 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=M7M L=2 W=360 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -650 0 1 {name=l1 sig_type=std_logic lab=ym}
C {lab_pin.sym} -20 -680 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -710 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -680 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {long channel for output resistance, wide for a 0.17 v saturation voltage at 150 ua} 60 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -680 0 0 {name=M7P L=2 W=360 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -650 0 1 {name=l5 sig_type=std_logic lab=yp}
C {lab_pin.sym} 580 -680 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 620 -710 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -680 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {pmos cascodes} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M5M L=0.5 W=180 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l9 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 -480 0 0 {name=l10 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 20 -510 0 1 {name=l11 sig_type=std_logic lab=ym}
C {lab_pin.sym} 20 -480 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {wide so that outputs reach 1.15 v at 1.62 v, standard vt for its output resistance} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -480 0 0 {name=M5P L=0.5 W=180 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -450 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -480 0 0 {name=l14 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 620 -510 0 1 {name=l15 sig_type=std_logic lab=yp}
C {lab_pin.sym} 620 -480 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {nmos cascodes} -40 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -280 0 0 {name=M3M L=0.8 W=180 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l17 sig_type=std_logic lab=outm}
C {lab_pin.sym} -20 -280 0 0 {name=l18 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 20 -250 0 1 {name=l19 sig_type=std_logic lab=xm}
C {lab_pin.sym} 20 -280 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wide, near weak inversion, so that its saturation voltage stays near 0.1 v} 60 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=M3P L=0.8 W=180 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -310 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 580 -280 0 0 {name=l22 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 620 -250 0 1 {name=l23 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 -280 0 1 {name=l24 sig_type=std_logic lab=vss}
T {input pair} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -80 0 0 {name=M1P L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l25 sig_type=std_logic lab=xm}
C {lab_pin.sym} -20 -80 0 0 {name=l26 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -50 0 1 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -80 0 1 {name=l28 sig_type=std_logic lab=vss}
T {0.15 v overdrive at 150 ua keeps vgs high for the low output window; the current is set by settling into 1.5 pF at ss_cold} 60 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -80 0 0 {name=M1M L=1 W=60 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -110 0 1 {name=l29 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 -80 0 0 {name=l30 sig_type=std_logic lab=inm}
C {lab_pin.sym} 620 -50 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -80 0 1 {name=l32 sig_type=std_logic lab=vss}
T {tail: twenty-one units on vbn, nine on cmc} -40 60 0 0 0.3 0.3 {}
T {no wire estimates: the core is drawn, and its extraction carries them} 900 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MT1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 140 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 170 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 140 0 1 {name=l36 sig_type=std_logic lab=vss}
T {the 4/1 unit that vbn is defined for} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 140 0 0 {name=MT2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 110 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 140 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 170 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 140 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 140 0 0 {name=MT3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 110 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 140 0 0 {name=l42 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 170 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 140 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 140 0 0 {name=MT4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 110 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 140 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 170 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 140 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 140 0 0 {name=MT5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 110 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 140 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 170 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 140 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 140 0 0 {name=MT6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 140 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 170 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 140 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 140 0 0 {name=MT7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 110 0 1 {name=l57 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 140 0 0 {name=l58 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 170 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 140 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MC1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l62 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cmfb share, 30 percent of the tail} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 300 0 0 {name=MC2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 270 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 300 0 0 {name=l66 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 300 0 0 {name=MC3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 270 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 300 0 0 {name=l70 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 340 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MT8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l301 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 220 0 0 {name=l302 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 250 0 1 {name=l303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l304 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 220 0 0 {name=MT9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 190 0 1 {name=l305 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 220 0 0 {name=l306 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 250 0 1 {name=l307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 220 0 1 {name=l308 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MT10 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 190 0 1 {name=l309 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 220 0 0 {name=l310 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 250 0 1 {name=l311 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 220 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 0 {name=MT11 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 190 0 1 {name=l313 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 220 0 0 {name=l314 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 250 0 1 {name=l315 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 220 0 1 {name=l316 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 220 0 0 {name=MT12 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 190 0 1 {name=l317 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 220 0 0 {name=l318 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 250 0 1 {name=l319 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 220 0 1 {name=l320 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MT13 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 190 0 1 {name=l321 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 220 0 0 {name=l322 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 250 0 1 {name=l323 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 220 0 1 {name=l324 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MT14 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 190 0 1 {name=l325 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 220 0 0 {name=l326 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 250 0 1 {name=l327 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 220 0 1 {name=l328 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MC4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 350 0 1 {name=l329 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 380 0 0 {name=l330 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 410 0 1 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 380 0 1 {name=l332 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 380 0 0 {name=MC5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 350 0 1 {name=l333 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 380 0 0 {name=l334 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 410 0 1 {name=l335 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 380 0 1 {name=l336 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 380 0 0 {name=MC6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 350 0 1 {name=l337 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 380 0 0 {name=l338 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 340 410 0 1 {name=l339 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 380 0 1 {name=l340 sig_type=std_logic lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MT15 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 510 0 1 {name=l1000 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 540 0 0 {name=l1001 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 570 0 1 {name=l1002 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 540 0 1 {name=l1003 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 540 0 0 {name=MT16 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 510 0 1 {name=l1004 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 540 0 0 {name=l1005 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 570 0 1 {name=l1006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 540 0 1 {name=l1007 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 540 0 0 {name=MT17 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 510 0 1 {name=l1008 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 540 0 0 {name=l1009 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 570 0 1 {name=l1010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 540 0 1 {name=l1011 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 540 0 0 {name=MT18 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 510 0 1 {name=l1012 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 540 0 0 {name=l1013 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 570 0 1 {name=l1014 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 540 0 1 {name=l1015 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 540 0 0 {name=MT19 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 510 0 1 {name=l1016 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 540 0 0 {name=l1017 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 570 0 1 {name=l1018 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 540 0 1 {name=l1019 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 540 0 0 {name=MT20 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 510 0 1 {name=l1020 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 540 0 0 {name=l1021 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 570 0 1 {name=l1022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 540 0 1 {name=l1023 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 540 0 0 {name=MT21 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 510 0 1 {name=l1024 sig_type=std_logic lab=tail}
C {lab_pin.sym} 940 540 0 0 {name=l1025 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 980 570 0 1 {name=l1026 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 540 0 1 {name=l1027 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MC7 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l1028 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 460 0 0 {name=l1029 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 490 0 1 {name=l1030 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 460 0 1 {name=l1031 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 460 0 0 {name=MC8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 430 0 1 {name=l1032 sig_type=std_logic lab=tail}
C {lab_pin.sym} 140 460 0 0 {name=l1033 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 490 0 1 {name=l1034 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 460 0 1 {name=l1035 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 460 0 0 {name=MC9 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 430 0 1 {name=l1036 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 460 0 0 {name=l1037 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 340 490 0 1 {name=l1038 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 460 0 1 {name=l1039 sig_type=std_logic lab=vss}