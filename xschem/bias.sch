v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 60 0 0 {name=p3 lab=ibias}
C {opin.sym} -600 90 0 0 {name=p4 lab=vbn}
C {opin.sym} -600 120 0 0 {name=p5 lab=vbcn}
C {opin.sym} -600 150 0 0 {name=p6 lab=vbcp}
C {opin.sym} -600 180 0 0 {name=p7 lab=vbp}
C {opin.sym} -600 210 0 0 {name=p8 lab=vbcm}
T {reference: cascoded pmos diode} -40 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=MP0 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} -20 -480 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -510 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -480 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {a tenth of the ota load at the same density and drain voltage} 60 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -360 0 0 {name=MP0C L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -360 0 0 {name=l6 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 20 -390 0 1 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -360 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode copy of the ota pmos cascode} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 -420 0 0 {name=R0 L=5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 -450 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -200 -390 0 1 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -220 -420 0 0 {name=l11 sig_type=std_logic lab=vss}
T {diode connection, keeps vbp a net of its own} -160 -430 0 0 0.2 0.2 {}
T {vbn: 10 ua into the 4/1 unit} 460 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 0 {name=MP1 L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -450 0 1 {name=l12 sig_type=std_logic lab=p1}
C {lab_pin.sym} 480 -480 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 520 -510 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -480 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -360 0 0 {name=MP1C L=0.5 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l16 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 -360 0 0 {name=l17 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 520 -390 0 1 {name=l18 sig_type=std_logic lab=p1}
C {lab_pin.sym} 520 -360 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=MN1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l20 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 480 -200 0 0 {name=l21 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 520 -170 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -200 0 1 {name=l23 sig_type=std_logic lab=vss}
T {the tail unit: its gate voltage at 10 ua is vbn} 560 -210 0 0 0.2 0.2 {}
T {vbcm: cmfb reference} 960 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=MP2 L=2 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -450 0 1 {name=l24 sig_type=std_logic lab=p2}
C {lab_pin.sym} 980 -480 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -510 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -480 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=MP2C L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l28 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 980 -360 0 0 {name=l29 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1020 -390 0 1 {name=l30 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 -360 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN2 L=1 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l32 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 980 -200 0 0 {name=l33 sig_type=std_logic lab=vbcm}
C {lab_pin.sym} 1020 -170 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l35 sig_type=std_logic lab=vss}
T {denser than the unit so that vbcm covers the tail's loss at low drain voltage;
1.6 um, not 1.5: vbcm 6.6 mV lower at tt and 100 C brings the drawn stage's
output common mode from 7.4 mV to about 2 mV below vcm (0.8 mV a mV of vbcm)} 1060 -210 0 0 0.2 0.2 {}
T {vbcn: cascode replica on a triode device, 20 ua} 1460 -560 0 0 0.3 0.3 {}
T {mirror output, the size of mp0: 10 ua} 560 -490 0 0 0.2 0.2 {}
T {cascode at mp0c's density} 560 -370 0 0 0.2 0.2 {}
T {half of mp0: 5 ua} 1060 -490 0 0 0.2 0.2 {}
T {cascode at mp0c's density} 1060 -370 0 0 0.2 0.2 {}
T {twice mp0: 20 ua} 1560 -490 0 0 0.2 0.2 {}
T {cascode at mp0c's density} 1560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -480 0 0 {name=MP3 L=2 W=48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -450 0 1 {name=l36 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1480 -480 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1520 -510 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -480 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -360 0 0 {name=MP3C L=0.5 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -330 0 1 {name=l40 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1480 -360 0 0 {name=l41 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1520 -390 0 1 {name=l42 sig_type=std_logic lab=p3}
C {lab_pin.sym} 1520 -360 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=MN3 L=0.8 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l44 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1480 -200 0 0 {name=l45 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1520 -170 0 1 {name=l46 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1520 -200 0 1 {name=l47 sig_type=std_logic lab=vss}
T {ota nmos cascode at the same density; 20 ua so that vbcn recovers from the phase-change kick within the hold} 1560 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -80 0 0 {name=MN3T L=7 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -110 0 1 {name=l48 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1480 -80 0 0 {name=l49 sig_type=std_logic lab=vbcn}
C {lab_pin.sym} 1520 -50 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -80 0 1 {name=l51 sig_type=std_logic lab=vss}
T {4 um wide to keep clear of the narrow-width threshold shift; the drop it gives leaves the widest low output window at ss_hot} 1560 -90 0 0 0.2 0.2 {}
T {vbcp: pmos cascode replica under a triode device} 1960 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -480 0 0 {name=MP4T L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -450 0 1 {name=l52 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1980 -480 0 0 {name=l53 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 2020 -510 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -480 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {triode drop near 0.3 v for the load drain} 2060 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -360 0 0 {name=MP4 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l56 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1980 -360 0 0 {name=l57 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 2020 -390 0 1 {name=l58 sig_type=std_logic lab=p4}
C {lab_pin.sym} 2020 -360 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {ota pmos cascode at the same density} 2060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l60 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 1980 -200 0 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2020 -170 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -200 0 1 {name=l63 sig_type=std_logic lab=vss}
T {half unit, about 5 ua} 2060 -210 0 0 0.2 0.2 {}
T {start-up} 2460 -560 0 0 0.3 0.3 {}
T {vbcp and vbn bias each other, so a state with no current exists. msu1 pulls vbcp down until vbn rises.} 2460 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -440 0 0 {name=MSU2 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -410 0 1 {name=l64 sig_type=std_logic lab=su}
C {lab_pin.sym} 2480 -440 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -470 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -440 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {weak pull-up, below 0.5 ua} 2560 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -320 0 0 {name=MSU3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -350 0 1 {name=l68 sig_type=std_logic lab=su}
C {lab_pin.sym} 2480 -320 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 -290 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -320 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MSU1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 1 {name=l72 sig_type=std_logic lab=vbcp}
C {lab_pin.sym} 2480 -200 0 0 {name=l73 sig_type=std_logic lab=su}
C {lab_pin.sym} 2520 -170 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 -200 0 1 {name=l75 sig_type=std_logic lab=vss}
