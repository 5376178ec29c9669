v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs, inp side: three 250 fF units} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccsp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=Ccsp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Ccsp3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=botp}
C {parax_cap.sym} 520 40 0 0 {name=Cpcsp gnd=vss value=12f m=1}
C {lab_pin.sym} 520 30 0 0 {name=l7 sig_type=std_logic lab=botp}
T {estimate: metal3 bottom plate to substrate, 4 fF a unit} 540 40 0 0 0.2 0.2 {}
T {cf, inp side: three 250 fF units} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Ccfp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l8 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 230 0 0 {name=l9 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=Ccfp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l10 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 230 0 0 {name=l11 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=Ccfp3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l12 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 230 0 0 {name=l13 sig_type=std_logic lab=fbp}
C {parax_cap.sym} 520 240 0 0 {name=Cpcfp gnd=vss value=12f m=1}
C {lab_pin.sym} 520 230 0 0 {name=l14 sig_type=std_logic lab=fbp}
T {estimate: metal3 bottom plate to substrate, 4 fF a unit} 540 240 0 0 0.2 0.2 {}
T {cs, inm side: three 250 fF units} -40 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Ccsm1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l15 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 430 0 0 {name=l16 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=Ccsm2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l17 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 430 0 0 {name=l18 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=Ccsm3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l19 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 430 0 0 {name=l20 sig_type=std_logic lab=botm}
C {parax_cap.sym} 520 440 0 0 {name=Cpcsm gnd=vss value=12f m=1}
C {lab_pin.sym} 520 430 0 0 {name=l21 sig_type=std_logic lab=botm}
T {estimate: metal3 bottom plate to substrate, 4 fF a unit} 540 440 0 0 0.2 0.2 {}
T {cf, inm side: three 250 fF units} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Ccfm1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l22 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 630 0 0 {name=l23 sig_type=std_logic lab=fbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=Ccfm2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l24 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 630 0 0 {name=l25 sig_type=std_logic lab=fbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=Ccfm3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l26 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 630 0 0 {name=l27 sig_type=std_logic lab=fbm}
C {parax_cap.sym} 520 640 0 0 {name=Cpcfm gnd=vss value=12f m=1}
C {lab_pin.sym} 520 630 0 0 {name=l28 sig_type=std_logic lab=fbm}
T {estimate: metal3 bottom plate to substrate, 4 fF a unit} 540 640 0 0 0.2 0.2 {}
C {parax_cap.sym} 700 30 0 0 {name=Cwsumn gnd=vss value=25f m=1}
C {lab_pin.sym} 700 20 0 0 {name=l29 sig_type=std_logic lab=sumn}
T {estimate: half the drawn S/H array's 53 fF, for half its units} 720 30 0 0 0.2 0.2 {}
C {parax_cap.sym} 700 430 0 0 {name=Cwsump gnd=vss value=25f m=1}
C {lab_pin.sym} 700 420 0 0 {name=l30 sig_type=std_logic lab=sump}
T {estimate: half the drawn S/H array's 53 fF, for half its units} 720 430 0 0 0.2 0.2 {}
T {unit 11.03 um square: 250 fF at 2 fF/um2 with 0.15 um edge growth} -40 -200 0 0 0.3 0.3 {}
T {0.75 pF a capacitor: cs + cf = 1.5 pF a side, the load that the S/H was designed for} -40 -170 0 0 0.3 0.3 {}
T {top plates on the summing nodes, which the bottom plates then shield} -40 -140 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=botp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=botm}
C {iopin.sym} -300 60 0 0 {name=p3 lab=sumn}
C {iopin.sym} -300 90 0 0 {name=p4 lab=sump}
C {iopin.sym} -300 120 0 0 {name=p5 lab=fbp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=fbm}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}
