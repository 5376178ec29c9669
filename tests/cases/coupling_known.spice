* extracted-core netlist with known summing-node and clock couplings, and a second cell that must be ignored
.subckt core sumn sump botp botm fbp fbm outp outm vss
xcs sumn botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
c1 sumn botp 2.0f
c2 sumn fbp 1.5f
c3 outp sumn 0.3f
c4 sumn vss 10f
c5 sump botm 1.2e-15
c6 sump fbm 1.0f
+
c7 sump outm 0.4F
c10 sumn p1 0.5f
c11 p1 sump 0.3f
c12 sumn p2 0.1f
c13 sump p2 0.4f
c14 p1 vss 3f
.ends core
.subckt other sumn botp
c9 sumn botp 100f
.ends other
