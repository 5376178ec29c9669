Load bias shorted to vdd
========================

The metal2 line that joins the gate bars of the two PMOS load rows crossed the vdd buses of those rows,
which are metal2 as well, and LVS reported vdd and vbp shorted. The bars are now joined on metal3.
