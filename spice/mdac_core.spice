* mdac core: ota, cmfb, capacitors, the phi1a gates and the gates that flip cf

.subckt mdac_core vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm
xota vdd vss sump sumn outp outm cmc vbn vbcn vbcp vbp ota
xcaps botp botm sumn sump fbp fbm vss mdac_caps
xcmfb vdd vss outp outm cmc vcm vbcm p1 p1b p2 p2b cmfb
xgates vdd vss sump sumn outp outm botp botm fbp fbm p1a p1ab p2 mdac_gates

.ends mdac_core

* the gates and the compensation, apart so that the loop bench can open the stage around them
.subckt mdac_gates vdd vss sump sumn outp outm botp botm fbp fbm p1a p1ab p2

* unity-feedback gates
* lvt transmission gates at twice the S/H's width, about 0.75 kohm at 0.9 V at ss, 0 C, 1.62 V: the
* summing node's 1.6 pF behind them is the sampling loop's second pole, which must sit near 130 MHz
xunp_n sumn p1a outp vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xunp_p sumn p1ab outp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
xunm_n sump p1a outm vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xunm_p sump p1ab outm vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cf bottom plate on the input while sampling
* opens with the unity-feedback gates, so cs and cf freeze their charge at one edge
* in series with the input switch for cf alone: 1.5 kohm into 0.75 pF is 1.1 ns, under 1% of the window
xinp_n fbp p1a botp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinp_p fbp p1ab botp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinm_n fbm p1a botm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinm_p fbm p1ab botm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cf bottom plate to the output from the rise of p2 to the rise of p1a
* joined at the fall of phi1a, the output would follow r1 until the references close, and r1 of 0.6 V
* put 0.63 V on the output; opened with p2, the ota ran open in the 6 ns before p1a and the kick of the
* reference gates took the output to 1.05 V. A latch set by p2 and reset by p1a keeps the loop shut
* through that gap.
* in the hold loop, so kept near 1 kohm at the ends of the residue swing
xopp_n fbp cf_out outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopp_p fbp cf_outb outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xopm_n fbm cf_out outm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopm_p fbm cf_outb outm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nor latch, set by p2 and reset by p1a
* minimum devices: it loads p1a and p2 with about 2 fF each
xset_n1 plate_open p2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_n2 plate_open plate_shut vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xset_p1 setmid p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p2 plate_open plate_shut setmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr_n1 plate_shut p1a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclr_n2 plate_shut plate_open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclr_p1 clrmid p1a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclr_p2 plate_shut plate_open clrmid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate drivers: cf_out follows plate_shut and cf_outb plate_open, each through two inverters
* the last stages drive about 25 fF of nmos and 90 fF of pmos gates within 0.2 ns
xdrv_n1 out_n1 plate_shut vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv_p1 out_n1 plate_shut vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_n2 cf_out out_n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_p2 cf_out out_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n3 out_p1 plate_open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdrv_p3 out_p1 plate_open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrv_n4 cf_outb out_p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_p4 cf_outb out_p1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling-loop compensation, two units across the outputs so that the cmfb loop does not see them
* the summing nodes carry half the S/H's capacitance, so without them the sampling loop crossed near
* 180 MHz, past the gates' pole, with 49 degrees at ss_cold; they cost the hold loop a third of its
* bandwidth, 28 MHz at ss_hot
xcomp1 outp outm sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1
xcomp2 outm outp sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1 m=1

* wire load estimates, from the drawn S/H core's outputs and plates
cwoutp outp vss 15f
cwoutm outm vss 15f
cwfbp fbp vss 8f
cwfbm fbm vss 8f
.ends mdac_gates
