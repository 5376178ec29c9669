v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inm}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clkb}
C {opin.sym} -400 240 0 0 {name=p7 lab=d}
C {opin.sym} -400 280 0 0 {name=p8 lab=db}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vbn}
T {preamplifier} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l1 lab=pam}
C {lab_pin.sym} -20 300 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 330 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 300 0 1 {name=l4 lab=vss}
T {input pair, 8 um2 each, about 1.9 mv of the offset sigma} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=pap}
C {lab_pin.sym} 280 300 0 0 {name=l6 lab=inm}
C {lab_pin.sym} 320 330 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l8 lab=vss}
T {input pair, 8 um2 each, about 1.9 mv of the offset sigma} 370 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 450 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 420 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 130 450 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 170 480 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 170 450 0 1 {name=l12 lab=vss}
T {one bias unit, 10 ua tail} 220 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M4 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=pam}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=pam}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
T {lvt diode load, 4 um wide so that the latch gates sit near 1.2 v and drive the latch hard} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=M5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=pap}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=pap}
C {lab_pin.sym} 320 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vdd}
T {lvt diode load, 4 um wide so that the latch gates sit near 1.2 v and drive the latch hard} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 150 0 0 {name=M6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 180 0 1 {name=l21 lab=pam}
C {lab_pin.sym} -20 150 0 0 {name=l22 lab=pap}
C {lab_pin.sym} 20 120 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l24 lab=vdd}
T {cross-coupled at half the diode width, gain about 6 without hysteresis} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 150 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 180 0 1 {name=l25 lab=pap}
C {lab_pin.sym} 280 150 0 0 {name=l26 lab=pam}
C {lab_pin.sym} 320 120 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 150 0 1 {name=l28 lab=vdd}
T {cross-coupled at half the diode width, gain about 6 without hysteresis} 370 140 0 0 0.2 0.2 {}
T {dynamic latch, reset while clkb is low} 760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l29 lab=latch_tail}
C {lab_pin.sym} 880 600 0 0 {name=l30 lab=clkb}
C {lab_pin.sym} 920 630 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l32 lab=vss}
T {latch tail, 4 um and minimum length for a fast start} 970 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=M9 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 420 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 780 450 0 0 {name=l34 lab=pap}
C {lab_pin.sym} 820 480 0 1 {name=l35 lab=latch_tail}
C {lab_pin.sym} 820 450 0 1 {name=l36 lab=vss}
T {latch pair, 0.3 um long for matching} 870 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=M10 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 1080 450 0 0 {name=l38 lab=pam}
C {lab_pin.sym} 1120 480 0 1 {name=l39 lab=latch_tail}
C {lab_pin.sym} 1120 450 0 1 {name=l40 lab=vss}
T {latch pair, 0.3 um long for matching} 1170 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=o1}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=o2}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=vss}
T {regenerative pair, minimum length for speed} 870 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=o2}
C {lab_pin.sym} 1080 300 0 0 {name=l46 lab=o1}
C {lab_pin.sym} 1120 330 0 1 {name=l47 lab=x2}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=vss}
T {regenerative pair, minimum length for speed} 1170 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 180 0 1 {name=l49 lab=o1}
C {lab_pin.sym} 780 150 0 0 {name=l50 lab=o2}
C {lab_pin.sym} 820 120 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 820 150 0 1 {name=l52 lab=vdd}
T {regenerative pair, minimum length for speed} 870 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 180 0 1 {name=l53 lab=o2}
C {lab_pin.sym} 1080 150 0 0 {name=l54 lab=o1}
C {lab_pin.sym} 1120 120 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1120 150 0 1 {name=l56 lab=vdd}
T {regenerative pair, minimum length for speed} 1170 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M15 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l57 lab=o1}
C {lab_pin.sym} 780 0 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} 820 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l60 lab=vdd}
T {reset, small to limit kickback} 870 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 30 0 1 {name=l61 lab=o2}
C {lab_pin.sym} 1080 0 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 1120 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1120 0 0 1 {name=l64 lab=vdd}
T {reset, small to limit kickback} 1170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -120 0 1 {name=l65 lab=x1}
C {lab_pin.sym} 780 -150 0 0 {name=l66 lab=clkb}
C {lab_pin.sym} 820 -180 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 820 -150 0 1 {name=l68 lab=vdd}
T {reset, small to limit kickback} 870 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -120 0 1 {name=l69 lab=x2}
C {lab_pin.sym} 1080 -150 0 0 {name=l70 lab=clkb}
C {lab_pin.sym} 1120 -180 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1120 -150 0 1 {name=l72 lab=vdd}
T {reset, small to limit kickback} 1170 -160 0 0 0.2 0.2 {}
T {nand set-reset latch} 1600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 30 0 1 {name=l73 lab=d}
C {lab_pin.sym} 1680 0 0 0 {name=l74 lab=o1}
C {lab_pin.sym} 1720 -30 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1720 0 0 1 {name=l76 lab=vdd}
T {drives 20 ff in about 0.3 ns} 1770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 150 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 180 0 1 {name=l77 lab=d}
C {lab_pin.sym} 1680 150 0 0 {name=l78 lab=db}
C {lab_pin.sym} 1720 120 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1720 150 0 1 {name=l80 lab=vdd}
T {drives 20 ff in about 0.3 ns} 1770 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l81 lab=d}
C {lab_pin.sym} 1680 300 0 0 {name=l82 lab=db}
C {lab_pin.sym} 1720 330 0 1 {name=l83 lab=set}
C {lab_pin.sym} 1720 300 0 1 {name=l84 lab=vss}
T {series pair, latch output at the bottom for a state-free load} 1770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l85 lab=set}
C {lab_pin.sym} 1680 450 0 0 {name=l86 lab=o1}
C {lab_pin.sym} 1720 480 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1720 450 0 1 {name=l88 lab=vss}
T {series pair, latch output at the bottom for a state-free load} 1770 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l89 lab=db}
C {lab_pin.sym} 2080 0 0 0 {name=l90 lab=o2}
C {lab_pin.sym} 2120 -30 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l92 lab=vdd}
T {drives 20 ff in about 0.3 ns} 2170 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 180 0 1 {name=l93 lab=db}
C {lab_pin.sym} 2080 150 0 0 {name=l94 lab=d}
C {lab_pin.sym} 2120 120 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 150 0 1 {name=l96 lab=vdd}
T {drives 20 ff in about 0.3 ns} 2170 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l97 lab=db}
C {lab_pin.sym} 2080 300 0 0 {name=l98 lab=d}
C {lab_pin.sym} 2120 330 0 1 {name=l99 lab=reset}
C {lab_pin.sym} 2120 300 0 1 {name=l100 lab=vss}
T {series pair, latch output at the bottom for a state-free load} 2170 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 1 {name=l101 lab=reset}
C {lab_pin.sym} 2080 450 0 0 {name=l102 lab=o2}
C {lab_pin.sym} 2120 480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2120 450 0 1 {name=l104 lab=vss}
T {series pair, latch output at the bottom for a state-free load} 2170 440 0 0 0.2 0.2 {}
