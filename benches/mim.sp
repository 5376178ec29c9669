mim unit capacitance at the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* the core's unit; the model sets w and l of each size that it finds in the netlist
.param w=11.03
.param l=11.03

vsrc src 0 dc 0 ac 1
rsrc src top 50
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}

.control
set num_threads=1
save v(top) i(vsrc)
ac lin 1 1meg 1meg
let admittance = -i(vsrc)/v(top)
let unit = imag(admittance)/(2*pi*1e6)*1e15
echo "unit_ff = $&unit"
.endc
.end
