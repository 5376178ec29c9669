* threshold_ladder: taps of the second stage's comparators, 3:2:3 between ref2p and ref2m

.subckt threshold_ladder ref2p ref2m thhi thlo vss
* units of about 150 kohm, 1.2 Mohm in all and 1.05 Mohm at ff_cold, so under 1 ua through the references.
* res_high_po, because the ngspice model of res_xhigh_po loses its temperature coefficient.
xr1 ref2p n1 vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr2 n1 n2 vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr3 n2 thhi vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr4 thhi n4 vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr5 n4 thlo vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr6 thlo n6 vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr7 n6 n7 vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1
xr8 n7 ref2m vss sky130_fd_pr__res_high_po_0p35 l=150 mult=1

* no decoupling capacitors. The preamplifiers keep the latches' kick off the taps, which move by under
* 1 mV at the input step and settle to within 0.03 mV before the next decision.
.ends threshold_ladder
