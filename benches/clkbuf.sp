clock buffers: phase lead, edges and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/clkbuf.spice

.param vdd=1.8
.param tper=200n
.csparam tper={tper}

vsup vdd 0 {vdd}

* bench clocks, 0.5 ns edges, 50% points as in the stage timing
vphi1a src1a 0 pulse(0 {vdd} 2.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi1 src1 0 pulse(0 {vdd} 4.75n 0.5n 0.5n {tper/2-8.5n} {tper})
vphi2 src2 0 pulse(0 {vdd} {tper/2+4.75n} 0.5n 0.5n {tper/2-8.5n} {tper})
rphi1a src1a phi1a 100
rphi1 src1 phi1 100
rphi2 src2 phi2 100

xbuf vdd 0 phi1 phi1a phi2 p1 p1b p1a p1ab p2 p2b clkbuf

* the stage's switch loads, measured in the whole stage
.include clock_loads.spice

.control
set num_threads=1
save v(vdd) v(p1) v(p1b) v(p1a) v(p1ab) v(p2) v(p2b) vsup#branch
let print_step = tper/20000
let end_time = 2*tper
tran $&print_step $&end_time
let vh = v(vdd)[0] / 2
let vlo = v(vdd)[0] * 0.1
let vhi = v(vdd)[0] * 0.9

* second crossing of each output at 10, 50 and 90% of the supply, both ways, named as rise_vh_p1
* crossings are interpolated from the vectors, because meas would print each one
let last = length(time) - 1
let index = vector(last)
foreach out p1 p1b p1a p1ab p2 p2b
  let signal = v({$out})
  foreach level vlo vh vhi
    let above = signal ge {$level}
    let rises = above[1,last]*(1 - above[0,last - 1])
    let falls = above[0,last - 1]*(1 - above[1,last])
    foreach sense rise fall
      let edges = {$sense}s
      let first = last - vecmax(edges*(last - index))
      let next = last - vecmax(edges*(index gt first)*(last - index))
      if next ge last
        echo "$out has no second $sense through $level"
        let next = missing_crossing_voids_the_run
      end
      let {$sense}_{$level}_{$out} = time[next] + ({$level} - signal[next])*(time[next + 1] - time[next])/(signal[next + 1] - signal[next])
    end
  end
end

* lead of phi1a over phi1 on the true and complementary outputs
let lead_rise = min(rise_vh_p1 - rise_vh_p1a, fall_vh_p1b - fall_vh_p1ab)
let lead_fall = min(fall_vh_p1 - fall_vh_p1a, rise_vh_p1b - rise_vh_p1ab)

* worst 10 to 90% edge
let edge = 0
foreach out p1 p1b p1a p1ab p2 p2b
  let up = rise_vhi_{$out} - rise_vlo_{$out}
  let down = fall_vlo_{$out} - fall_vhi_{$out}
  let edge = max(edge, max(up, down))
end

* crossing skew of complementary outputs
let skew = 0
foreach out p1 p1a p2
  let skew = max(skew, max(abs(rise_vh_{$out} - fall_vh_{$out}b), abs(fall_vh_{$out} - rise_vh_{$out}b)))
end

* supply current over the second period
let charge = integ(i(vsup))
let next = floor(mean(time lt 200n)*length(time) + 0.5)
let share = (200n - time[next - 1])/(time[next] - time[next - 1])
let qstart = charge[next - 1] + share*(charge[next] - charge[next - 1])
let iavg = (charge[last] - qstart)/(time[last] - 200n)

* delay of the phi1a gates' turn-off from the bench clock's 50% point, for the model's sampling instant
let clock = @vphi1a[pulse]
let source_fall = clock[2] + clock[6] + clock[3] + clock[5] + clock[4]/2
let delay_p1a = (fall_vh_p1a + rise_vh_p1ab)/2 - source_fall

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
let delay_p1a_ns = delay_p1a * 1e9
echo "delay_p1a_ns = $&delay_p1a_ns"
.endc
.end
