* extracted-core netlist in which sump has lost every capacitance
.subckt core sumn sump botp botm fbp fbm outp outm vss
c1 sumn botp 2.0f
c2 sumn fbp 1.5f
.ends core
