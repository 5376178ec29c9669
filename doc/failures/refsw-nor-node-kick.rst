Reference switch NOR inner node kicked above vdd
================================================

The node between the two series PMOS of the NOR that drives the refm gate floated at vdd and was
kicked to 1.93 V when enb rose. The enb device was moved next to the output, so that the inner node
never floats at vdd.
