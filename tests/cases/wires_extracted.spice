* extracted-core netlist with capacitances on supplies, block inner nets and plain nets
.subckt core vdd vss botp outp p1
xcs sumn botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
c1 sumn vss 50f
c2 vdd sumn 2f
c3 xota_xp sumn 3.5f
c4 xota_xp vss 10f
c5 xcmfb_tap outp 0.25f
c6 vdd vss 100f
c7 p1 sumn 0.3f
c8 sumn p1 0.2f
.ends core
