* summing nodes of an extracted core, cut down: two CS and two CF units a side, with wiring
.subckt core vdd vss botp botm outp outm vcm
X1 sumn botp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 sumn botp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sumn fbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 sumn fbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sump botm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 sump botm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 sump fbm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 sump fbm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw1 botp sumn 2e-15
Cw2 sump botm 2e-15
Cw3 outp sumn 1e-15
Cw4 fbm sump 1e-15
Cw5 sumn vss 40e-15
Cw6 sump vss 40e-15
Cw7 sumn sump 5e-15
.ends core
.subckt caps botp botm sumn sump fbp fbm vss
XCcsp1 sumn botp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends caps
