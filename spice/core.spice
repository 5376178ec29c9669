* tayres core: ota, cmfb, capacitor array and the phi1a gates

.subckt core vdd vss botp botm outp outm vcm p1 p1b p1a p1ab p2 p2b vbn vbcn vbcp vbp vbcm
xota vdd vss sump sumn outp outm cmc vbn vbcn vbcp vbp ota
xcaps botp botm sumn sump fbp fbm vss caps
xcmfb vdd vss outp outm cmc vcm vbcm p1 p1b p2 p2b cmfb
xgates vdd vss sump sumn outp outm fbp fbm vcm p1a p1ab core_gates
.ends core

* the phi1a gates, apart so that the loop and noise benches can open the stage around them
* every gate scales with cs and cf, so that the gate time constants stay where they were at 1 pF
.subckt core_gates vdd vss sump sumn outp outm fbp fbm vcm p1a p1ab

* unity-feedback gates
* lvt transmission gates: 1.5 kohm at 0.9 V at ss, 0 C, 1.62 V, against 3 kohm allowed
xunp_n sumn p1a outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunp_p sumn p1ab outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xunm_n sump p1a outm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xunm_p sump p1ab outm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cf plate to vcm while sampling
* same gate as above: cf must reach vcm within the 90 ns sampling window
xvcp_n fbp p1a vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvcp_p fbp p1ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xvcm_n fbm p1a vcm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xvcm_p fbm p1ab vcm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cf plate to the output once phi1a has fallen
* in the hold loop, so kept near 1 kohm at the ends of the residue swing
xopp_n fbp p1ab outp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopp_p fbp p1a outp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xopm_n fbm p1ab outm vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopm_p fbm p1a outm vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends core_gates
