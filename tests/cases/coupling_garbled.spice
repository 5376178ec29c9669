* extracted-core netlist with an unreadable capacitance
.subckt core sumn sump botp botm fbp fbm outp outm vss
c1 sumn botp 2.0x
c5 sump botm 1.2f
.ends core
