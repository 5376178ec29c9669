v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=bot}
C {iopin.sym} -400 120 0 0 {name=p4 lab=refhi}
C {iopin.sym} -400 160 0 0 {name=p5 lab=reflo}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {ipin.sym} -400 240 0 0 {name=p7 lab=p2}
C {ipin.sym} -400 280 0 0 {name=p8 lab=p2b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=hi}
C {ipin.sym} -400 360 0 0 {name=p10 lab=hib}
C {ipin.sym} -400 400 0 0 {name=p11 lab=lo}
C {ipin.sym} -400 440 0 0 {name=p12 lab=lob}
T {reference gates} -100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=refhi}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=onhib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=bot}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {refhi gate, pmos half for the 1.4 v side, 183 ohm with m2 at ss_hot} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=refhi}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=onhi}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=bot}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {refhi gate, nmos half for the 0.4 v side, 157 ohm with m1 at ss_hot} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M3 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=reflo}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=onlob}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=bot}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {reflo gate, same as m1} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=M4 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=reflo}
C {lab_pin.sym} -20 450 0 0 {name=l14 lab=onlo}
C {lab_pin.sym} 20 480 0 1 {name=l15 lab=bot}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=vss}
T {reflo gate, same as m2} 70 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M5 L=0.35 W=96 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=oncmb}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=bot}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vdd}
T {vcm gate, both halves have little overdrive at 0.9 v, 186 ohm with m6 at ss_cold} 70 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=M6 L=0.15 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} -20 750 0 0 {name=l22 lab=oncm}
C {lab_pin.sym} 20 780 0 1 {name=l23 lab=bot}
C {lab_pin.sym} 20 750 0 1 {name=l24 lab=vss}
T {same as m5} 70 740 0 0 0.2 0.2 {}
T {nand2 (p2, hi) pulls onhib low} 900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l25 lab=onhib}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=p2}
C {lab_pin.sym} 1020 30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=vdd}
T {pulls onhib up, turns m1 off within 1 ns} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l29 lab=onhib}
C {lab_pin.sym} 980 150 0 0 {name=l30 lab=hi}
C {lab_pin.sym} 1020 180 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 150 0 1 {name=l32 lab=vdd}
T {input steady through the hold, 1 um} 1070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=onhib}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=p2}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=hi_series}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vss}
T {series pair for the 0.15 pf gate of m1, clocked device at the output} 1070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l37 lab=hi_series}
C {lab_pin.sym} 980 450 0 0 {name=l38 lab=hi}
C {lab_pin.sym} 1020 480 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1020 450 0 1 {name=l40 lab=vss}
T {same as m9} 1070 440 0 0 0.2 0.2 {}
T {nor2 (p2b, hib) drives onhi high} 900 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l41 lab=hi_pull}
C {lab_pin.sym} 980 700 0 0 {name=l42 lab=hib}
C {lab_pin.sym} 1020 730 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 700 0 1 {name=l44 lab=vdd}
T {series pair for the gate of m2} 1070 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 850 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=l45 lab=onhi}
C {lab_pin.sym} 980 850 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} 1020 880 0 1 {name=l47 lab=hi_pull}
C {lab_pin.sym} 1020 850 0 1 {name=l48 lab=vdd}
T {clocked device at the output, so that hi_pull never floats at vdd} 1070 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l49 lab=onhi}
C {lab_pin.sym} 980 1000 0 0 {name=l50 lab=p2b}
C {lab_pin.sym} 1020 1030 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l52 lab=vss}
T {pulls onhi down, turns m2 off within 1 ns} 1070 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1150 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 1 {name=l53 lab=onhi}
C {lab_pin.sym} 980 1150 0 0 {name=l54 lab=hib}
C {lab_pin.sym} 1020 1180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1020 1150 0 1 {name=l56 lab=vss}
T {same as m13} 1070 1140 0 0 0.2 0.2 {}
T {nand3 (p2, hib, lob) pulls onlob low} 1900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l57 lab=onlob}
C {lab_pin.sym} 1980 0 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 2020 30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l60 lab=vdd}
T {pulls onlob up, turns m3 off within 1 ns} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l61 lab=onlob}
C {lab_pin.sym} 1980 150 0 0 {name=l62 lab=hib}
C {lab_pin.sym} 2020 180 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 2020 150 0 1 {name=l64 lab=vdd}
T {same as m8} 2070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 270 0 1 {name=l65 lab=onlob}
C {lab_pin.sym} 1980 300 0 0 {name=l66 lab=lob}
C {lab_pin.sym} 2020 330 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l68 lab=vdd}
T {same as m8} 2070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M18 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l69 lab=onlob}
C {lab_pin.sym} 1980 450 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 2020 480 0 1 {name=l71 lab=lo_upper}
C {lab_pin.sym} 2020 450 0 1 {name=l72 lab=vss}
T {series three for the gate of m3, clocked device at the output} 2070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M19 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l73 lab=lo_upper}
C {lab_pin.sym} 1980 600 0 0 {name=l74 lab=hib}
C {lab_pin.sym} 2020 630 0 1 {name=l75 lab=lo_lower}
C {lab_pin.sym} 2020 600 0 1 {name=l76 lab=vss}
T {same as m18} 2070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=M20 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 720 0 1 {name=l77 lab=lo_lower}
C {lab_pin.sym} 1980 750 0 0 {name=l78 lab=lob}
C {lab_pin.sym} 2020 780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 750 0 1 {name=l80 lab=vss}
T {same as m18} 2070 740 0 0 0.2 0.2 {}
T {nor3 (p2b, hi, lo) drives onlo high} 1900 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M21 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l81 lab=lo_top}
C {lab_pin.sym} 1980 1000 0 0 {name=l82 lab=hi}
C {lab_pin.sym} 2020 1030 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l84 lab=vdd}
T {series three for the gate of m4} 2070 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1150 0 0 {name=M22 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1120 0 1 {name=l85 lab=lo_pull}
C {lab_pin.sym} 1980 1150 0 0 {name=l86 lab=lo}
C {lab_pin.sym} 2020 1180 0 1 {name=l87 lab=lo_top}
C {lab_pin.sym} 2020 1150 0 1 {name=l88 lab=vdd}
T {same as m21} 2070 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1300 0 0 {name=M23 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1270 0 1 {name=l89 lab=onlo}
C {lab_pin.sym} 1980 1300 0 0 {name=l90 lab=p2b}
C {lab_pin.sym} 2020 1330 0 1 {name=l91 lab=lo_pull}
C {lab_pin.sym} 2020 1300 0 1 {name=l92 lab=vdd}
T {same as m21, clocked device at the output} 2070 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1420 0 1 {name=l93 lab=onlo}
C {lab_pin.sym} 1980 1450 0 0 {name=l94 lab=p2b}
C {lab_pin.sym} 2020 1480 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2020 1450 0 1 {name=l96 lab=vss}
T {pulls onlo down, turns m4 off within 1 ns} 2070 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1600 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 1 {name=l97 lab=onlo}
C {lab_pin.sym} 1980 1600 0 0 {name=l98 lab=hi}
C {lab_pin.sym} 2020 1630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2020 1600 0 1 {name=l100 lab=vss}
T {same as m24} 2070 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1750 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1720 0 1 {name=l101 lab=onlo}
C {lab_pin.sym} 1980 1750 0 0 {name=l102 lab=lo}
C {lab_pin.sym} 2020 1780 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 1750 0 1 {name=l104 lab=vss}
T {same as m24} 2070 1740 0 0 0.2 0.2 {}
T {nand3 (p2, hib, lo) pulls oncmb low} 2900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l105 lab=oncmb}
C {lab_pin.sym} 2980 0 0 0 {name=l106 lab=p2}
C {lab_pin.sym} 3020 30 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l108 lab=vdd}
T {pulls oncmb up, turns m5 off within 1 ns} 3070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 150 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 120 0 1 {name=l109 lab=oncmb}
C {lab_pin.sym} 2980 150 0 0 {name=l110 lab=hib}
C {lab_pin.sym} 3020 180 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 3020 150 0 1 {name=l112 lab=vdd}
T {same as m8} 3070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l113 lab=oncmb}
C {lab_pin.sym} 2980 300 0 0 {name=l114 lab=lo}
C {lab_pin.sym} 3020 330 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3020 300 0 1 {name=l116 lab=vdd}
T {same as m8} 3070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 450 0 0 {name=M30 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 420 0 1 {name=l117 lab=oncmb}
C {lab_pin.sym} 2980 450 0 0 {name=l118 lab=p2}
C {lab_pin.sym} 3020 480 0 1 {name=l119 lab=cm_upper}
C {lab_pin.sym} 3020 450 0 1 {name=l120 lab=vss}
T {series three for the 0.35 pf gate of m5, clocked device at the output} 3070 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l121 lab=cm_upper}
C {lab_pin.sym} 2980 600 0 0 {name=l122 lab=hib}
C {lab_pin.sym} 3020 630 0 1 {name=l123 lab=cm_lower}
C {lab_pin.sym} 3020 600 0 1 {name=l124 lab=vss}
T {same as m30} 3070 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 750 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 720 0 1 {name=l125 lab=cm_lower}
C {lab_pin.sym} 2980 750 0 0 {name=l126 lab=lo}
C {lab_pin.sym} 3020 780 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3020 750 0 1 {name=l128 lab=vss}
T {same as m30} 3070 740 0 0 0.2 0.2 {}
T {nor3 (p2b, hi, lob) drives oncm high} 2900 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1000 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l129 lab=cm_top}
C {lab_pin.sym} 2980 1000 0 0 {name=l130 lab=hi}
C {lab_pin.sym} 3020 1030 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 3020 1000 0 1 {name=l132 lab=vdd}
T {series three for the gate of m6} 3070 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1150 0 0 {name=M34 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1120 0 1 {name=l133 lab=cm_pull}
C {lab_pin.sym} 2980 1150 0 0 {name=l134 lab=lob}
C {lab_pin.sym} 3020 1180 0 1 {name=l135 lab=cm_top}
C {lab_pin.sym} 3020 1150 0 1 {name=l136 lab=vdd}
T {same as m33} 3070 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1300 0 0 {name=M35 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 1 {name=l137 lab=oncm}
C {lab_pin.sym} 2980 1300 0 0 {name=l138 lab=p2b}
C {lab_pin.sym} 3020 1330 0 1 {name=l139 lab=cm_pull}
C {lab_pin.sym} 3020 1300 0 1 {name=l140 lab=vdd}
T {same as m33, clocked device at the output} 3070 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1450 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1420 0 1 {name=l141 lab=oncm}
C {lab_pin.sym} 2980 1450 0 0 {name=l142 lab=p2b}
C {lab_pin.sym} 3020 1480 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3020 1450 0 1 {name=l144 lab=vss}
T {pulls oncm down, turns m6 off within 1 ns} 3070 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1600 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1570 0 1 {name=l145 lab=oncm}
C {lab_pin.sym} 2980 1600 0 0 {name=l146 lab=hi}
C {lab_pin.sym} 3020 1630 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 3020 1600 0 1 {name=l148 lab=vss}
T {same as m36} 3070 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1750 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1720 0 1 {name=l149 lab=oncm}
C {lab_pin.sym} 2980 1750 0 0 {name=l150 lab=lob}
C {lab_pin.sym} 3020 1780 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 3020 1750 0 1 {name=l152 lab=vss}
T {same as m36} 3070 1740 0 0 0.2 0.2 {}
T {the three enables are exclusive for every hi and lo: onhi needs hi, the others hib} -100 950 0 0 0.2 0.2 {}
