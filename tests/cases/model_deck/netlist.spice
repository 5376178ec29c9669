.subckt ota inp inm out
r1 inp out 2k
.ends ota
