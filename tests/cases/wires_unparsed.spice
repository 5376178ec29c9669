* bench-side capacitance file with a line that is not a capacitance
cx0 0 sumn 52f
rx1 sumn outp 1k
