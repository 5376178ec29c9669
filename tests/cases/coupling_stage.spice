* flat stage netlist with the core's nets under its instance prefix, the stage's nets without one;
* the same couplings as coupling_known.spice, plus a wire of another block named like a core net
.subckt tayres inp inm outp outm botp botm p1 p2 vss
c1 xcore_sumn botp 2.0f
c2 xcore_sumn xcore_fbp 1.5f
c3 outp xcore_sumn 0.3f
c4 xcore_sumn vss 10f
c5 xcore_sump botm 1.2e-15
c6 xcore_sump xcore_fbm 1.0f
c7 xcore_sump outm 0.4F
c10 xcore_sumn p1 0.5f
c11 p1 xcore_sump 0.3f
c12 xcore_sumn p2 0.1f
c13 xcore_sump p2 0.4f
c14 p1 vss 3f
c15 xcomparator_sumn botp 9f
.ends tayres
