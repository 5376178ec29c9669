* mdac core: ota, cmfb, capacitors, the phi1a gates and the gates that flip cf

.subckt mdac_core vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm
xota vdd vss sump sumn outp outm cmc vbn vbcn vbcp vbp ota
xcaps botp botm sumn sump fbp fbm vss mdac_caps
xcmfb vdd vss outp outm cmc vcm vbcm p1 p1b p2 p2b cmfb
xgates vdd vss sump sumn outp outm botp botm fbp fbm p1a p1ab p2 p2b mdac_gates
.ends mdac_core

* the phi1a gates, apart so that the loop bench can open the stage around them
* same gates as the S/H core: cs + cf is 1.5 pF a side there and here
.subckt mdac_gates vdd vss sump sumn outp outm botp botm fbp fbm p1a p1ab p2 p2b

* unity-feedback gates
* lvt transmission gates: 1.5 kohm at 0.9 V at ss, 0 C, 1.62 V, against 3 kohm allowed
xunp_n sumn p1a outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunp_p sumn p1ab outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xunm_n sump p1a outm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunm_p sump p1ab outm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cf bottom plate on the input while sampling
* opens with the unity-feedback gates, so cs and cf freeze their charge at one edge
* in series with the input switch for cf alone: 1.5 kohm into 0.75 pF is 1.1 ns, under 1% of the window
xinp_n fbp p1a botp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinp_p fbp p1ab botp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinm_n fbm p1a botm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinm_p fbm p1ab botm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cf bottom plate to the output in hold, with the reference gates
* joined at the fall of phi1a instead, the output would follow r1 until the references close, and
* r1 of 0.6 V put 0.63 V on the output; the ota runs open for the 10 ns between the phases
* in the hold loop, so kept near 1 kohm at the ends of the residue swing
xopp_n fbp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopp_p fbp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xopm_n fbm p2 outm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopm_p fbm p2b outm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* wire load estimates, from the drawn S/H core's outputs and plates
cwoutp outp vss 15f
cwoutm outm vss 15f
cwfbp fbp vss 8f
cwfbm fbm vss 8f
.ends mdac_gates
