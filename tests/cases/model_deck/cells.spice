.subckt ota inp inm out
r1 inp out 1k
.ends ota
