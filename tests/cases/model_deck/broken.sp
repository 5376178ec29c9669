broken case: a measure on a vector that the run does not have
v1 in 0 dc 1
r1 in 0 1k
.control
op
let gain = v(nowhere)/v(in)
echo "gain = $&gain"
.endc
.end
