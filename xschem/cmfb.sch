v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 60 0 0 {name=p3 lab=outp}
C {ipin.sym} -600 90 0 0 {name=p4 lab=outm}
C {opin.sym} -600 120 0 0 {name=p5 lab=cmc}
C {ipin.sym} -600 150 0 0 {name=p6 lab=vcm}
C {ipin.sym} -600 180 0 0 {name=p7 lab=vbcm}
C {ipin.sym} -600 210 0 0 {name=p8 lab=p1}
C {ipin.sym} -600 240 0 0 {name=p9 lab=p1b}
C {ipin.sym} -600 270 0 0 {name=p10 lab=p2}
C {ipin.sym} -600 300 0 0 {name=p11 lab=p2b}
T {sense capacitors} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -480 0 0 {name=CSP model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -510 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -450 0 1 {name=l2 sig_type=std_logic lab=cmc}
T {200 ff: about a tenth of the output load, well above the cmc gate} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -480 0 0 {name=CSM model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -510 0 1 {name=l3 sig_type=std_logic lab=outm}
C {lab_pin.sym} 300 -450 0 1 {name=l4 sig_type=std_logic lab=cmc}
T {refresh set a: charged on p1, across the outputs on p2} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CRAP model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l5 sig_type=std_logic lab=tap}
C {lab_pin.sym} 0 -270 0 1 {name=l6 sig_type=std_logic lab=bap}
T {200 ff, equal to the sense capacitor: the control node takes half its error each phase} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -180 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -210 0 1 {name=l7 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 -180 0 0 {name=l8 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -150 0 1 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 -180 0 1 {name=l10 sig_type=std_logic lab=vss}
T {lvt transmission gates near mid-supply, minimum size for low injection} 260 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -80 0 0 {name=MP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -50 0 1 {name=l11 sig_type=std_logic lab=tap}
C {lab_pin.sym} 180 -80 0 0 {name=l12 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 220 -110 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 -80 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -180 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -210 0 1 {name=l15 sig_type=std_logic lab=tap}
C {lab_pin.sym} 480 -180 0 0 {name=l16 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 -150 0 1 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -180 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -80 0 0 {name=MP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -50 0 1 {name=l19 sig_type=std_logic lab=tap}
C {lab_pin.sym} 480 -80 0 0 {name=l20 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 520 -110 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -80 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 40 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 10 0 1 {name=l23 sig_type=std_logic lab=bap}
C {lab_pin.sym} 180 40 0 0 {name=l24 sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 70 0 1 {name=l25 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 220 40 0 1 {name=l26 sig_type=std_logic lab=vss}
T {lvt transmission gates here too: an nmos alone stops conducting once cmc rises above about 1.1 v, and the loop then locks up} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 40 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 10 0 1 {name=l27 sig_type=std_logic lab=bap}
C {lab_pin.sym} 480 40 0 0 {name=l28 sig_type=std_logic lab=p2}
C {lab_pin.sym} 520 70 0 1 {name=l29 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 520 40 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=CRAM model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l31 sig_type=std_logic lab=tam}
C {lab_pin.sym} 900 -270 0 1 {name=l32 sig_type=std_logic lab=bam}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -180 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -210 0 1 {name=l33 sig_type=std_logic lab=tam}
C {lab_pin.sym} 1080 -180 0 0 {name=l34 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 -150 0 1 {name=l35 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 -180 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -80 0 0 {name=MP5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -50 0 1 {name=l37 sig_type=std_logic lab=tam}
C {lab_pin.sym} 1080 -80 0 0 {name=l38 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1120 -110 0 1 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -180 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -210 0 1 {name=l41 sig_type=std_logic lab=tam}
C {lab_pin.sym} 1380 -180 0 0 {name=l42 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 -150 0 1 {name=l43 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1420 -180 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -80 0 0 {name=MP6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l45 sig_type=std_logic lab=tam}
C {lab_pin.sym} 1380 -80 0 0 {name=l46 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1420 -110 0 1 {name=l47 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1420 -80 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 40 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 10 0 1 {name=l49 sig_type=std_logic lab=bam}
C {lab_pin.sym} 1080 40 0 0 {name=l50 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 70 0 1 {name=l51 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1120 40 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 40 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 10 0 1 {name=l53 sig_type=std_logic lab=bam}
C {lab_pin.sym} 1380 40 0 0 {name=l54 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 70 0 1 {name=l55 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 40 0 1 {name=l56 sig_type=std_logic lab=vss}
T {refresh set b: charged on p2, across the outputs on p1} -40 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CRBP model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 1 {name=l57 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 0 250 0 1 {name=l58 sig_type=std_logic lab=bbp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 340 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l59 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 180 340 0 0 {name=l60 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 370 0 1 {name=l61 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 340 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 440 0 0 {name=MP9 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l63 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 180 440 0 0 {name=l64 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 220 410 0 1 {name=l65 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 440 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 340 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 310 0 1 {name=l67 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 480 340 0 0 {name=l68 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 370 0 1 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 340 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 440 0 0 {name=MP10 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l71 sig_type=std_logic lab=tbp}
C {lab_pin.sym} 480 440 0 0 {name=l72 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 520 410 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 440 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 560 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 530 0 1 {name=l75 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 180 560 0 0 {name=l76 sig_type=std_logic lab=p2}
C {lab_pin.sym} 220 590 0 1 {name=l77 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 220 560 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 560 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 530 0 1 {name=l79 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 480 560 0 0 {name=l80 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 590 0 1 {name=l81 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 520 560 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 220 0 0 {name=CRBM model=cap_mim_m3_1 W=9.6 L=9.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 190 0 1 {name=l83 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 900 250 0 1 {name=l84 sig_type=std_logic lab=bbm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 340 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 310 0 1 {name=l85 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 1080 340 0 0 {name=l86 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 370 0 1 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 340 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 440 0 0 {name=MP13 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l89 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 1080 440 0 0 {name=l90 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1120 410 0 1 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1120 440 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 340 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 310 0 1 {name=l93 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 1380 340 0 0 {name=l94 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 370 0 1 {name=l95 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1420 340 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 440 0 0 {name=MP14 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l97 sig_type=std_logic lab=tbm}
C {lab_pin.sym} 1380 440 0 0 {name=l98 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1420 410 0 1 {name=l99 sig_type=std_logic lab=outm}
C {lab_pin.sym} 1420 440 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 560 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 530 0 1 {name=l101 sig_type=std_logic lab=bbm}
C {lab_pin.sym} 1080 560 0 0 {name=l102 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 590 0 1 {name=l103 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1120 560 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 560 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 530 0 1 {name=l105 sig_type=std_logic lab=bbm}
C {lab_pin.sym} 1380 560 0 0 {name=l106 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 590 0 1 {name=l107 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1420 560 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 40 0 0 {name=MP3C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 10 0 1 {name=l201 sig_type=std_logic lab=bap}
C {lab_pin.sym} 330 40 0 0 {name=l202 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 370 70 0 1 {name=l203 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 370 40 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 40 0 0 {name=MP4C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 10 0 1 {name=l205 sig_type=std_logic lab=bap}
C {lab_pin.sym} 630 40 0 0 {name=l206 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 670 70 0 1 {name=l207 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 670 40 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 40 0 0 {name=MP7C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 10 0 1 {name=l209 sig_type=std_logic lab=bam}
C {lab_pin.sym} 1230 40 0 0 {name=l210 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1270 70 0 1 {name=l211 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1270 40 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 40 0 0 {name=MP8C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 10 0 1 {name=l213 sig_type=std_logic lab=bam}
C {lab_pin.sym} 1530 40 0 0 {name=l214 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1570 70 0 1 {name=l215 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1570 40 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 560 0 0 {name=MP11C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 530 0 1 {name=l217 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 330 560 0 0 {name=l218 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 370 590 0 1 {name=l219 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 370 560 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 560 0 0 {name=MP12C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 530 0 1 {name=l221 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 630 560 0 0 {name=l222 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 670 590 0 1 {name=l223 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 670 560 0 1 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 560 0 0 {name=MP15C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1270 530 0 1 {name=l225 sig_type=std_logic lab=bbm}
C {lab_pin.sym} 1230 560 0 0 {name=l226 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1270 590 0 1 {name=l227 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1270 560 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 560 0 0 {name=MP16C L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1570 530 0 1 {name=l229 sig_type=std_logic lab=bbm}
C {lab_pin.sym} 1530 560 0 0 {name=l230 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1570 590 0 1 {name=l231 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1570 560 0 1 {name=l232 sig_type=std_logic lab=vdd}
