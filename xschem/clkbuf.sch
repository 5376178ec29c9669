v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=phi1}
C {ipin.sym} -400 120 0 0 {name=p4 lab=phi1a}
C {ipin.sym} -400 160 0 0 {name=p5 lab=phi2}
C {opin.sym} -400 200 0 0 {name=p6 lab=p1}
C {opin.sym} -400 240 0 0 {name=p7 lab=p1b}
C {opin.sym} -400 280 0 0 {name=p8 lab=p1a}
C {opin.sym} -400 320 0 0 {name=p9 lab=p1ab}
C {opin.sym} -400 360 0 0 {name=p10 lab=p2}
C {opin.sym} -400 400 0 0 {name=p11 lab=p2b}
T {phi1 to p1 and p1b, scaled 0.55x; the stage loads p1 with 77 ff and p1b with 104 ff (clock_load bench, tt)} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.43 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=phi1_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input inverter, carries the driver gate through the tg} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=phi1_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=phi1}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
T {input inverter, pfet 2.6x for equal edges} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 1 {name=l9 lab=phi1_b}
C {lab_pin.sym} 330 0 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 370 30 0 1 {name=l11 lab=phi1_n}
C {lab_pin.sym} 370 0 0 1 {name=l12 lab=vss}
T {always-on tg, matches the delay of the inverter below} 420 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 150 0 0 {name=M4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 180 0 1 {name=l13 lab=phi1_b}
C {lab_pin.sym} 330 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 370 120 0 1 {name=l15 lab=phi1_n}
C {lab_pin.sym} 370 150 0 1 {name=l16 lab=vdd}
T {always-on tg, matches the delay of the inverter below} 420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 300 0 0 {name=M5 L=0.15 W=0.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 330 0 1 {name=l17 lab=phi1_a}
C {lab_pin.sym} 330 300 0 0 {name=l18 lab=phi1_n}
C {lab_pin.sym} 370 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 370 300 0 1 {name=l20 lab=vdd}
T {complement branch inverter, fanout about 3} 420 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 450 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 420 0 1 {name=l21 lab=phi1_a}
C {lab_pin.sym} 330 450 0 0 {name=l22 lab=phi1_n}
C {lab_pin.sym} 370 480 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 370 450 0 1 {name=l24 lab=vss}
T {complement branch inverter, fanout about 3} 420 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7 L=0.15 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 1 {name=l25 lab=p1}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=phi1_b}
C {lab_pin.sym} 720 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l28 lab=vdd}
T {driver, fanout about 14 into the 77 ff of p1} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=M8 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l29 lab=p1}
C {lab_pin.sym} 680 150 0 0 {name=l30 lab=phi1_b}
C {lab_pin.sym} 720 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l32 lab=vss}
T {driver, fanout about 14 into the 77 ff of p1} 770 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M9 L=0.15 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l33 lab=p1b}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=phi1_a}
C {lab_pin.sym} 720 270 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l36 lab=vdd}
T {driver, fanout about 18 into the 104 ff of p1b} 770 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=M10 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l37 lab=p1b}
C {lab_pin.sym} 680 450 0 0 {name=l38 lab=phi1_a}
C {lab_pin.sym} 720 480 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l40 lab=vss}
T {driver, fanout about 18 into the 104 ff of p1b} 770 440 0 0 0.2 0.2 {}
T {phi1a to p1a and p1ab, scaled 1.0x; the stage loads p1a with 154 ff and p1ab with 168 ff (clock_load bench, tt)} 1300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M11 L=0.15 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 1 {name=l41 lab=phi1a_n}
C {lab_pin.sym} 1280 0 0 0 {name=l42 lab=phi1a}
C {lab_pin.sym} 1320 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l44 lab=vdd}
T {input inverter, carries the driver gate through the tg} 1370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 1 {name=l45 lab=phi1a_n}
C {lab_pin.sym} 1280 150 0 0 {name=l46 lab=phi1a}
C {lab_pin.sym} 1320 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1320 150 0 1 {name=l48 lab=vss}
T {input inverter, pfet 2.6x for equal edges} 1370 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M13 L=0.15 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -30 0 1 {name=l49 lab=phi1a_b}
C {lab_pin.sym} 1630 0 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1670 30 0 1 {name=l51 lab=phi1a_n}
C {lab_pin.sym} 1670 0 0 1 {name=l52 lab=vss}
T {always-on tg, matches the delay of the inverter below} 1720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 150 0 0 {name=M14 L=0.15 W=1.82 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 180 0 1 {name=l53 lab=phi1a_b}
C {lab_pin.sym} 1630 150 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1670 120 0 1 {name=l55 lab=phi1a_n}
C {lab_pin.sym} 1670 150 0 1 {name=l56 lab=vdd}
T {always-on tg, matches the delay of the inverter below} 1720 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 300 0 0 {name=M15 L=0.15 W=1.56 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 330 0 1 {name=l57 lab=phi1a_a}
C {lab_pin.sym} 1630 300 0 0 {name=l58 lab=phi1a_n}
C {lab_pin.sym} 1670 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1670 300 0 1 {name=l60 lab=vdd}
T {complement branch inverter, fanout about 3} 1720 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 450 0 0 {name=M16 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 420 0 1 {name=l61 lab=phi1a_a}
C {lab_pin.sym} 1630 450 0 0 {name=l62 lab=phi1a_n}
C {lab_pin.sym} 1670 480 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1670 450 0 1 {name=l64 lab=vss}
T {complement branch inverter, fanout about 3} 1720 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M17 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l65 lab=p1a}
C {lab_pin.sym} 1980 0 0 0 {name=l66 lab=phi1a_b}
C {lab_pin.sym} 2020 -30 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l68 lab=vdd}
T {driver, fanout about 14 into the 154 ff of p1a} 2070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 120 0 1 {name=l69 lab=p1a}
C {lab_pin.sym} 1980 150 0 0 {name=l70 lab=phi1a_b}
C {lab_pin.sym} 2020 180 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2020 150 0 1 {name=l72 lab=vss}
T {driver, fanout about 14 into the 154 ff of p1a} 2070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M19 L=0.15 W=5.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l73 lab=p1ab}
C {lab_pin.sym} 1980 300 0 0 {name=l74 lab=phi1a_a}
C {lab_pin.sym} 2020 270 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l76 lab=vdd}
T {driver, fanout about 16 into the 168 ff of p1ab} 2070 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M20 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 420 0 1 {name=l77 lab=p1ab}
C {lab_pin.sym} 1980 450 0 0 {name=l78 lab=phi1a_a}
C {lab_pin.sym} 2020 480 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2020 450 0 1 {name=l80 lab=vss}
T {driver, fanout about 16 into the 168 ff of p1ab} 2070 440 0 0 0.2 0.2 {}
T {phi2 to p2 and p2b, scaled 0.55x; the stage loads p2 and p2b with 91 and 92 ff (clock_load bench, tt)} 2600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M21 L=0.15 W=1.43 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 1 {name=l81 lab=phi2_n}
C {lab_pin.sym} 2580 0 0 0 {name=l82 lab=phi2}
C {lab_pin.sym} 2620 -30 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 2620 0 0 1 {name=l84 lab=vdd}
T {input inverter, carries the driver gate through the tg} 2670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=M22 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 120 0 1 {name=l85 lab=phi2_n}
C {lab_pin.sym} 2580 150 0 0 {name=l86 lab=phi2}
C {lab_pin.sym} 2620 180 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2620 150 0 1 {name=l88 lab=vss}
T {input inverter, pfet 2.6x for equal edges} 2670 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 0 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 -30 0 1 {name=l89 lab=phi2_b}
C {lab_pin.sym} 2930 0 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 2970 30 0 1 {name=l91 lab=phi2_n}
C {lab_pin.sym} 2970 0 0 1 {name=l92 lab=vss}
T {always-on tg, matches the delay of the inverter below} 3020 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 150 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 180 0 1 {name=l93 lab=phi2_b}
C {lab_pin.sym} 2930 150 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2970 120 0 1 {name=l95 lab=phi2_n}
C {lab_pin.sym} 2970 150 0 1 {name=l96 lab=vdd}
T {always-on tg, matches the delay of the inverter below} 3020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2950 300 0 0 {name=M25 L=0.15 W=0.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 330 0 1 {name=l97 lab=phi2_a}
C {lab_pin.sym} 2930 300 0 0 {name=l98 lab=phi2_n}
C {lab_pin.sym} 2970 270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 2970 300 0 1 {name=l100 lab=vdd}
T {complement branch inverter, fanout about 3} 3020 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2950 450 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 420 0 1 {name=l101 lab=phi2_a}
C {lab_pin.sym} 2930 450 0 0 {name=l102 lab=phi2_n}
C {lab_pin.sym} 2970 480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2970 450 0 1 {name=l104 lab=vss}
T {complement branch inverter, fanout about 3} 3020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M27 L=0.15 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l105 lab=p2}
C {lab_pin.sym} 3280 0 0 0 {name=l106 lab=phi2_b}
C {lab_pin.sym} 3320 -30 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l108 lab=vdd}
T {driver, fanout about 16 into the 91 ff of p2 and p2b} 3370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=M28 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 120 0 1 {name=l109 lab=p2}
C {lab_pin.sym} 3280 150 0 0 {name=l110 lab=phi2_b}
C {lab_pin.sym} 3320 180 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 3320 150 0 1 {name=l112 lab=vss}
T {driver, fanout about 16 into the 91 ff of p2 and p2b} 3370 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 300 0 0 {name=M29 L=0.15 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 330 0 1 {name=l113 lab=p2b}
C {lab_pin.sym} 3280 300 0 0 {name=l114 lab=phi2_a}
C {lab_pin.sym} 3320 270 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 3320 300 0 1 {name=l116 lab=vdd}
T {driver, fanout about 16 into the 91 ff of p2 and p2b} 3370 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 450 0 0 {name=M30 L=0.15 W=1.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 420 0 1 {name=l117 lab=p2b}
C {lab_pin.sym} 3280 450 0 0 {name=l118 lab=phi2_a}
C {lab_pin.sym} 3320 480 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3320 450 0 1 {name=l120 lab=vss}
T {driver, fanout about 16 into the 91 ff of p2 and p2b} 3370 440 0 0 0.2 0.2 {}
