figures case: a divider that prints its gain
v1 in 0 dc 1
r1 in out 1k
r2 out 0 1k
.control
op
let gain = v(out)/v(in)
echo "gain = $&gain"
.endc
.end
