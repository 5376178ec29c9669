comparator decision time beyond its systematic offset, no mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/comparator.spice
.include build/xschem/clkbuf.spice

.param vdd=1.8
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
save v(vdd) v(p1a) v(d) v(db)

* binary search over one decision per step
set lo = -10e-3
set hi = 10e-3
repeat 8
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam vd = $mid
  alterparam vpre = $mid
  reset
  tran $coarse $first
  let last = length(v(d)) - 1
  let high = v(d)[last] - v(db)[last]
  if high gt 0
    set hi = $mid
  else
    set lo = $mid
  end
  destroy all
end
let offset = ($lo + $hi) / 2
if abs(offset) gt 9e-3
  echo "the offset search ran to the end of its range"
  let offset = offset_search_failed_voids_the_run
end
echo "systematic offset $&offset V"

* second decision with 1 mV of overdrive, after a first one with d low
let over = offset + 1e-3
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

let decision_ns = (max(d_rise, db_fall) - clk_fall) * 1e9
echo "decision_ns = $&decision_ns"
.endc
.end
