v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=plate}
C {iopin.sym} -400 120 0 0 {name=p4 lab=refhi}
C {iopin.sym} -400 160 0 0 {name=p5 lab=reflo}
C {ipin.sym} -400 200 0 0 {name=p6 lab=en}
C {ipin.sym} -400 240 0 0 {name=p7 lab=enb}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sel}
C {ipin.sym} -400 320 0 0 {name=p9 lab=selb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=refhi}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=plate}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {refhi gate, lvt pmos because an nmos has no overdrive at 1.15 v, about 210 ohm at ss_hot} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=plate}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=lo}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=reflo}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {reflo gate, lvt nmos, about 210 ohm at ss_hot} 70 190 0 0 0.2 0.2 {}
T {nand2 (en, sel) pulls hib low} -100 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=en}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=hib}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {turns m1 off within 1 ns} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=l14 lab=sel}
C {lab_pin.sym} 20 580 0 1 {name=l15 lab=hib}
C {lab_pin.sym} 20 550 0 1 {name=l16 lab=vdd}
T {same as m3} 70 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l17 lab=hib}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=en}
C {lab_pin.sym} 20 730 0 1 {name=l19 lab=nand}
C {lab_pin.sym} 20 700 0 1 {name=l20 lab=vss}
T {series pair for the 0.2 pf gate of m1, clocked device on the output} 70 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l21 lab=nand}
C {lab_pin.sym} -20 850 0 0 {name=l22 lab=sel}
C {lab_pin.sym} 20 880 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l24 lab=vss}
T {same as m5} 70 840 0 0 0.2 0.2 {}
T {nor2 (enb, sel) drives lo high} 1000 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1080 400 0 0 {name=l26 lab=sel}
C {lab_pin.sym} 1120 430 0 1 {name=l27 lab=nor}
C {lab_pin.sym} 1120 400 0 1 {name=l28 lab=vdd}
T {series pair for the gate of m2} 1170 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 520 0 1 {name=l29 lab=nor}
C {lab_pin.sym} 1080 550 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 1120 580 0 1 {name=l31 lab=lo}
C {lab_pin.sym} 1120 550 0 1 {name=l32 lab=vdd}
T {clocked device on the output, so that nor never floats at vdd} 1170 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 700 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l33 lab=lo}
C {lab_pin.sym} 1080 700 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1120 730 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 700 0 1 {name=l36 lab=vss}
T {minimum, keeps clock feedthrough on lo small} 1170 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 850 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 820 0 1 {name=l37 lab=lo}
C {lab_pin.sym} 1080 850 0 0 {name=l38 lab=sel}
C {lab_pin.sym} 1120 880 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1120 850 0 1 {name=l40 lab=vss}
T {same as m9} 1170 840 0 0 0.2 0.2 {}
T {selb is not connected: sel alone decodes both gates} 1000 1000 0 0 0.2 0.2 {}
