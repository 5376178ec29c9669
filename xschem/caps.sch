v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs, inp side: six 250 fF units} -40 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Ccsp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=Ccsp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l3 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 30 0 0 {name=l4 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=Ccsp3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l5 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 30 0 0 {name=l6 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=Ccsp4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l7 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 30 0 0 {name=l8 sig_type=std_logic lab=botp}
T {cf, inp side: six 250 fF units} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Ccfp1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l10 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 0 230 0 0 {name=l11 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=Ccfp2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l12 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 120 230 0 0 {name=l13 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=Ccfp3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 170 0 0 {name=l14 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 240 230 0 0 {name=l15 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=Ccfp4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 170 0 0 {name=l16 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 360 230 0 0 {name=l17 sig_type=std_logic lab=fbp}
T {cs, inm side: six 250 fF units} -40 320 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Ccsm1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l19 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 430 0 0 {name=l20 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=Ccsm2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l21 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 430 0 0 {name=l22 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=Ccsm3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l23 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 430 0 0 {name=l24 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=Ccsm4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 370 0 0 {name=l25 sig_type=std_logic lab=sump}
C {lab_pin.sym} 360 430 0 0 {name=l26 sig_type=std_logic lab=botm}
T {cf, inm side: six 250 fF units} -40 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Ccfm1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l28 sig_type=std_logic lab=sump}
C {lab_pin.sym} 0 630 0 0 {name=l29 sig_type=std_logic lab=fbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=Ccfm2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l30 sig_type=std_logic lab=sump}
C {lab_pin.sym} 120 630 0 0 {name=l31 sig_type=std_logic lab=fbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=Ccfm3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l32 sig_type=std_logic lab=sump}
C {lab_pin.sym} 240 630 0 0 {name=l33 sig_type=std_logic lab=fbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=Ccfm4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 360 570 0 0 {name=l34 sig_type=std_logic lab=sump}
C {lab_pin.sym} 360 630 0 0 {name=l35 sig_type=std_logic lab=fbm}
T {unit 11.03 um square: 250 fF at 2 fF/um2 with 0.15 um edge growth} -40 -200 0 0 0.3 0.3 {}
T {1.5 pF a capacitor: sampled kT/C 0.08 mV differential at 100 C, and the ota noise integrated into it falls with it} -40 -170 0 0 0.3 0.3 {}
T {top plates on the summing nodes, which the bottom plates then shield} -40 -140 0 0 0.3 0.3 {}
T {no bottom-plate or wire estimates: the core is drawn, and its extraction carries them} -40 -230 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=botp}
C {ipin.sym} -300 30 0 0 {name=p2 lab=botm}
C {iopin.sym} -300 60 0 0 {name=p3 lab=sumn}
C {iopin.sym} -300 90 0 0 {name=p4 lab=sump}
C {iopin.sym} -300 120 0 0 {name=p5 lab=fbp}
C {iopin.sym} -300 150 0 0 {name=p6 lab=fbm}
C {iopin.sym} -300 180 0 0 {name=p7 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=Ccsp5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l1000 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 480 30 0 0 {name=l1001 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=Ccsp6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l1002 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 600 30 0 0 {name=l1003 sig_type=std_logic lab=botp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=Ccfp5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l1004 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 480 230 0 0 {name=l1005 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=Ccfp6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l1006 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 600 230 0 0 {name=l1007 sig_type=std_logic lab=fbp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=Ccsm5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l1008 sig_type=std_logic lab=sump}
C {lab_pin.sym} 480 430 0 0 {name=l1009 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=Ccsm6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l1010 sig_type=std_logic lab=sump}
C {lab_pin.sym} 600 430 0 0 {name=l1011 sig_type=std_logic lab=botm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=Ccfm5 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l1012 sig_type=std_logic lab=sump}
C {lab_pin.sym} 480 630 0 0 {name=l1013 sig_type=std_logic lab=fbm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=Ccfm6 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l1014 sig_type=std_logic lab=sump}
C {lab_pin.sym} 600 630 0 0 {name=l1015 sig_type=std_logic lab=fbm}