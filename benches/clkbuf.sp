clock buffers: phase lead, edges and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/clkbuf.spice

.param vdd=1.8
.param tper=200n

vsup vdd 0 {vdd}

* bench clocks, 0.5 ns edges, 50% points as in the stage timing
vphi1a src1a 0 pulse(0 {vdd} 2.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1 src1 0 pulse(0 {vdd} 4.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 src2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
rphi1a src1a phi1a 100
rphi1 src1 phi1 100
rphi2 src2 phi2 100

xbuf vdd 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf

* switch loads, estimates
cp1a p1a 0 150f
cp1ab p1ab 0 150f
cp1 p1 0 80f
cp1b p1b 0 80f
cp2 p2 0 80f
cp2b p2b 0 80f

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) vsup#branch
tran 10p 400n
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.1
let vhi = v(vdd)[0] * 0.9

* lead of phi1a over phi1 on the true and complementary outputs
meas tran lead_r1 trig v(p1a) val=$&vh rise=2 targ v(p1) val=$&vh rise=2
meas tran lead_r2 trig v(p1ab) val=$&vh fall=2 targ v(p1b) val=$&vh fall=2
meas tran lead_f1 trig v(p1a) val=$&vh fall=2 targ v(p1) val=$&vh fall=2
meas tran lead_f2 trig v(p1ab) val=$&vh rise=2 targ v(p1b) val=$&vh rise=2
let lead_rise = lead_r1
if lead_r2 < lead_rise
  let lead_rise = lead_r2
end
let lead_fall = lead_f1
if lead_f2 < lead_fall
  let lead_fall = lead_f2
end

* worst 10 to 90% edge
let edge = 0
foreach out p1 p1b p1a p1ab p2 p2b
  meas tran up trig v($out) val=$&vlo rise=2 targ v($out) val=$&vhi rise=2
  meas tran down trig v($out) val=$&vhi fall=2 targ v($out) val=$&vlo fall=2
  if up > edge
    let edge = up
  end
  if down > edge
    let edge = down
  end
end

* crossing skew of complementary outputs
meas tran ca1 when v(p1)=$&vh rise=2
meas tran cb1 when v(p1b)=$&vh fall=2
meas tran ca2 when v(p1)=$&vh fall=2
meas tran cb2 when v(p1b)=$&vh rise=2
meas tran ca3 when v(p1a)=$&vh rise=2
meas tran cb3 when v(p1ab)=$&vh fall=2
meas tran ca4 when v(p1a)=$&vh fall=2
meas tran cb4 when v(p1ab)=$&vh rise=2
meas tran ca5 when v(p2)=$&vh rise=2
meas tran cb5 when v(p2b)=$&vh fall=2
meas tran ca6 when v(p2)=$&vh fall=2
meas tran cb6 when v(p2b)=$&vh rise=2
let skews = vector(6)
let skews[0] = abs(ca1 - cb1)
let skews[1] = abs(ca2 - cb2)
let skews[2] = abs(ca3 - cb3)
let skews[3] = abs(ca4 - cb4)
let skews[4] = abs(ca5 - cb5)
let skews[5] = abs(ca6 - cb6)
let skew = vecmax(skews)

meas tran iavg avg vsup#branch from=200n to=400n
let lead_rise_ns = lead_rise * 1e9
let lead_fall_ns = lead_fall * 1e9
let edge_ns = edge * 1e9
let skew_ns = skew * 1e9
let current_ua = -iavg * 1e6
echo "lead_rise_ns = $&lead_rise_ns"
echo "lead_fall_ns = $&lead_fall_ns"
echo "edge_ns = $&edge_ns"
echo "skew_ns = $&skew_ns"
echo "current_ua = $&current_ua"
.endc
.end
