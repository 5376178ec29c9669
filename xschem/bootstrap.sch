v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vin}
C {opin.sym} -400 120 0 0 {name=p4 lab=vout}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {ipin.sym} -400 200 0 0 {name=p6 lab=clkb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {main switch, lvt keeps ron within 13 percent over the input range} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l5 lab=top}
C {lab_pin.sym} 0 230 0 1 {name=l6 lab=bot}
T {boost cap, 0.8 pf against about 50 ff on the gate so that vgs stays near vdd} 70 190 0 0 0.2 0.2 {}
T {no wire estimates, because the cell is drawn and its extraction carries them} 0 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=bot}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=clkb}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=vss}
T {cap bottom to vss while off} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l15 lab=top}
C {lab_pin.sym} 580 150 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 620 180 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 620 150 0 1 {name=l18 lab=top}
T {recharges c1, and holds top at vdd while the gate starts to rise} 670 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=M4 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l19 lab=top}
C {lab_pin.sym} 580 300 0 0 {name=l20 lab=ctl}
C {lab_pin.sym} 620 330 0 1 {name=l21 lab=gate}
C {lab_pin.sym} 620 300 0 1 {name=l22 lab=top}
T {narrow, so that m8 clamps bot before c1 pulls it below vss} 670 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=M8 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l23 lab=bot}
C {lab_pin.sym} 580 450 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 620 480 0 1 {name=l25 lab=vin}
C {lab_pin.sym} 620 450 0 1 {name=l26 lab=vss}
T {vin onto bot, lvt and wide so that it turns on early} 670 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l27 lab=ctl}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 1220 30 0 1 {name=l29 lab=bot}
C {lab_pin.sym} 1220 0 0 1 {name=l30 lab=vss}
T {ties ctl to bot while on, so that m4 sees no more than vdd} 1270 -10 0 0 0.2 0.2 {}
T {clock inverter with bot as its low rail} 1100 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 1220 230 0 1 {name=l33 lab=ctl}
C {lab_pin.sym} 1220 200 0 1 {name=l34 lab=vdd}
T {drives the m4 gate only} 1270 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 350 0 0 {name=M7 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 320 0 1 {name=l35 lab=ctl}
C {lab_pin.sym} 1180 350 0 0 {name=l36 lab=clk}
C {lab_pin.sym} 1220 380 0 1 {name=l37 lab=bot}
C {lab_pin.sym} 1220 350 0 1 {name=l38 lab=vss}
T {drives the m4 gate only} 1270 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l39 lab=ctl}
C {lab_pin.sym} 1600 130 0 1 {name=l40 lab=bot}
T {holds ctl to bot against clock feedthrough} 1670 90 0 0 0.2 0.2 {}
T {gate discharge, a stack of three so that no device sees more than vdd from a gate at vin + vdd} 1100 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l41 lab=gate}
C {lab_pin.sym} 1180 550 0 0 {name=l42 lab=top}
C {lab_pin.sym} 1220 580 0 1 {name=l43 lab=upper}
C {lab_pin.sym} 1220 550 0 1 {name=l44 lab=vss}
T {gate on top, holds upper a vt below the switch gate} 1270 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l45 lab=upper}
C {lab_pin.sym} 1180 700 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 730 0 1 {name=l47 lab=lower}
C {lab_pin.sym} 1220 700 0 1 {name=l48 lab=vss}
T {cascode, drain to source near vin} 1270 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=l49 lab=lower}
C {lab_pin.sym} 1180 850 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 1220 880 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1220 850 0 1 {name=l52 lab=vss}
T {pulls the gate down in about 1 ns} 1270 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 850 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 820 0 1 {name=l53 lab=lower}
C {lab_pin.sym} 1600 880 0 1 {name=l54 lab=vss}
T {damps clock feedthrough on lower} 1670 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l56 lab=clkb}
C {lab_pin.sym} 1220 1030 0 1 {name=l57 lab=lower}
C {lab_pin.sym} 1220 1000 0 1 {name=l58 lab=vdd}
T {holds lower at vdd while on} 1270 990 0 0 0.2 0.2 {}
