comparator offset search, decision time and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/comparator.spice
.include build/xschem/clkbuf.spice

.param vdd=1.8
.param mc_mm_switch=1
.include comparator_drive.spice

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
save v(vdd) v(p1a) v(d) v(db) v(inp) v(inm) vsup#branch

* binary search over one decision per step
set lo = -50e-3
set hi = 50e-3
repeat 10
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vd = $mid
  alterparam vpre = $mid
  reset
  tran $coarse $first
  let last = length(v(d)) - 1
  let high = v(d)[last] - v(db)[last]
  if high > 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset = ($lo + $hi) / 2
set offset = "$&offset"

* second decision with 1 mV of overdrive, after a first one with d low
let over = $offset + 1e-3
alterparam vd = $&over
alterparam vpre = -100e-3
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
let above = v(d) ge vh
let next = last - vecmax(late*above[1,last]*(1 - above[0,last - 1])*(last - index))
if next ge last
  echo "d does not rise after 250 ns"
  let next = missing_crossing_voids_the_run
end
let d_rise = time[next] + (vh - v(d)[next])*(time[next + 1] - time[next])/(v(d)[next + 1] - v(d)[next])
let above = v(db) ge vh
let next = last - vecmax(late*above[0,last - 1]*(1 - above[1,last])*(last - index))
if next ge last
  echo "db does not fall after 250 ns"
  let next = missing_crossing_voids_the_run
end
let db_fall = time[next] + (vh - v(db)[next])*(time[next + 1] - time[next])/(v(db)[next + 1] - v(db)[next])
let settled = max(d_rise, db_fall)

* supply current from the first decision on
let charge = integ(i(vsup))
let next = floor(mean(time lt 105n)*length(time) + 0.5)
let share = (105n - time[next - 1])/(time[next] - time[next - 1])
let qstart = charge[next - 1] + share*(charge[next] - charge[next - 1])
let iavg = (charge[last] - qstart)/(time[last] - 105n)

* differential kick on the sampling capacitors after the decision
let vin = v(inp) - v(inm)
let next = floor(mean(time lt 290n)*length(time) + 0.5)
let share = (290n - time[next - 1])/(time[next] - time[next - 1])
let vin_held = vin[next - 1] + share*(vin[next] - vin[next - 1])
let kick = max(vecmax(vin[next,last]) - vin_held, vin_held - vecmin(vin[next,last]))

let offset_mv = $offset * 1e3
let decision_ns = (settled - clk_fall) * 1e9
let current_ua = -iavg * 1e6
let kickback_mv = kick * 1e3
echo "offset_mv = $&offset_mv"
echo "decision_ns = $&decision_ns"
echo "current_ua = $&current_ua"
echo "kickback_mv = $&kickback_mv"
.endc
.end
