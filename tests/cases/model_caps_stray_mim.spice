* a CS unit of the summing node sumn wired to the other side's bottom plate
.subckt core vdd vss botp botm outp outm vcm
X1 sumn botp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 sumn botm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 sumn fbp sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sump botm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 sump fbm sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends core
