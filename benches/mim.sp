mim unit capacitance at the corner
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param w=11.03
.param l=11.03

xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
vtop top 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1meg 1meg
let unit = abs(imag(i(vtop)))/(2*pi*1e6)*1e15
echo "unit_ff = $&unit"
.endc
.end
