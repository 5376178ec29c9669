.subckt stage a b
xota a b n ota
c1 n 0 1p
.ends stage
