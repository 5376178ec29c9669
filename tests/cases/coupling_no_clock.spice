* extracted-core netlist in which the clock p2 has lost every capacitance
.subckt core sumn sump botp botm fbp fbm outp outm vss p1 p2
c1 sumn botp 2.0f
c2 sumn fbp 1.5f
c5 sump botm 1.2f
c6 sump fbm 1.0f
c10 sumn p1 0.5f
c11 sump p1 0.3f
.ends core
