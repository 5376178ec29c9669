second-stage threshold comparators, trip points against the ladder taps, decision time and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/threshold.spice
.include build/xschem/clkbuf.spice
.include build/xschem/bias.spice
.include ../spice/threshold_ladder.spice

.param vdd=1.8
.include threshold_drive.spice

.control
set num_threads=1

* print steps from the period: decisions are timed to within 10 ps
let print_step = tper/10000
set coarse = "$&print_step"
let print_step = tper/20000
set fine = "$&print_step"
let end_time = 0.525*tper
set first = "$&end_time"
let end_time = 1.525*tper
set second = "$&end_time"
save v(vdd) v(p1a) v(dhi) v(dbhi) v(dlo) v(dblo) vsup#branch vref2p#branch

* binary search over one decision a step, both thresholds at once, 100 mV either side of the targets
set hi_low = 0.15
set hi_high = 0.35
set lo_low = -0.35
set lo_high = -0.15
repeat 10
  let mid = ($hi_low + $hi_high) / 2
  set hi_mid = "$&mid"
  let mid = ($lo_low + $lo_high) / 2
  set lo_mid = "$&mid"
  alterparam r1hi = $hi_mid
  alterparam prehi = $hi_mid
  alterparam r1lo = $lo_mid
  alterparam prelo = $lo_mid
  reset
  tran $coarse $first
  let last = length(v(dhi)) - 1
  if v(dhi)[last] - v(dbhi)[last] gt 0
    set hi_high = $hi_mid
  else
    set hi_low = $hi_mid
  end
  if v(dlo)[last] - v(dblo)[last] gt 0
    set lo_high = $lo_mid
  else
    set lo_low = $lo_mid
  end
  destroy all
end
let hi_trip = ($hi_low + $hi_high) / 2
let lo_trip = ($lo_low + $lo_high) / 2
if abs(hi_trip - 0.25) gt 0.099 or abs(lo_trip + 0.25) gt 0.099
  echo "a threshold search ran to the end of its range"
  let hi_trip = threshold_search_failed_voids_the_run
end

* second decision with 3 mV of overdrive, after a first one with d low. The latch carries 1 to 2 mV of its
* last decision into the next at ff_cold, so 1 mV can leave d low; a shift that small is far inside the budget.
let over = hi_trip + 3e-3
alterparam r1hi = $&over
alterparam prehi = 0
let over = lo_trip + 3e-3
alterparam r1lo = $&over
alterparam prelo = -0.5
reset
tran $fine $second

* first edges after 250 ns, interpolated from the vectors, because meas would print each one
let vh = v(vdd)[0] / 2
let last = length(time) - 1
let index = vector(last)
let late = time[0,last - 1] ge 250n
let above = v(p1a) ge vh
let next = last - vecmax(late*above[0,last - 1]*(1 - above[1,last])*(last - index))
if next ge last
  echo "p1a does not fall after 250 ns"
  let next = missing_crossing_voids_the_run
end
let clk_fall = time[next] + (vh - v(p1a)[next])*(time[next + 1] - time[next])/(v(p1a)[next + 1] - v(p1a)[next])
let settled = clk_fall
foreach output dhi dlo
  let above = v($output) ge vh
  let next = last - vecmax(late*above[1,last]*(1 - above[0,last - 1])*(last - index))
  if next ge last
    echo "$output does not rise after 250 ns"
    let next = missing_crossing_voids_the_run
  end
  let edge = time[next] + (vh - v($output)[next])*(time[next + 1] - time[next])/(v($output)[next + 1] - v($output)[next])
  let settled = max(settled, edge)
end
foreach output dbhi dblo
  let above = v($output) ge vh
  let next = last - vecmax(late*above[0,last - 1]*(1 - above[1,last])*(last - index))
  if next ge last
    echo "$output does not fall after 250 ns"
    let next = missing_crossing_voids_the_run
  end
  let edge = time[next] + (vh - v($output)[next])*(time[next + 1] - time[next])/(v($output)[next + 1] - v($output)[next])
  let settled = max(settled, edge)
end

* supply current of the two comparators from the first decision on
let charge = integ(i(vsup))
let next = floor(mean(time lt 105n)*length(time) + 0.5)
let share = (105n - time[next - 1])/(time[next] - time[next - 1])
let qstart = charge[next - 1] + share*(charge[next] - charge[next - 1])
let iavg = (charge[last] - qstart)/(time[last] - 105n)

let hi_error_mv = (hi_trip - 0.25) * 1e3
let lo_error_mv = (lo_trip + 0.25) * 1e3
let decision_ns = (settled - clk_fall) * 1e9
let current_ua = -iavg / 2 * 1e6
let ladder_ua = -i(vref2p)[last] * 1e6
echo "hi_error_mv = $&hi_error_mv"
echo "lo_error_mv = $&lo_error_mv"
echo "decision_ns = $&decision_ns"
echo "current_ua = $&current_ua"
echo "ladder_ua = $&ladder_ua"
.endc
.end
