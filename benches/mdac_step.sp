mdac residue against r1 at both ends of its range and on both sides of each threshold
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mdac_core.spice
.include ../spice/mdac.spice
.include ../spice/threshold_ladder.spice
.param vdd=1.8
.include mdac_drive.spice
xmdac inp inm outp outm hi lo phi2 phi2a phi1 ref2p ref2m vcm2 ibias_mdac vdd_mdac 0 mdac

vdd_mdac vdd_mdac 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_mdac ibias_mdac 0 {ibias}
ibias_load ibias_load 0 {ibias}

* r1 steps while the stage holds: three periods of warm-up, in which the cmfb settles, then 0.24,
* -0.26, 0.6, -0.24, 0.26 and -0.6 V
vdiff diff 0 pwl(0 0.1 {3*tper} 0.1
+ {3*tper+1n} 0.24 {4*tper} 0.24 {4*tper+1n} -0.26 {5*tper} -0.26
+ {5*tper+1n} 0.6 {6*tper} 0.6 {6*tper+1n} -0.24 {7*tper} -0.24
+ {7*tper+1n} 0.26 {8*tper} 0.26 {8*tper+1n} -0.6 {9*tper} -0.6)

.options reltol=1e-4
* print step T/125 (1.6 ns at 5 MS/s), which caps the time step
.tran {tper/125} {9.5*tper}
.save v(outp) v(outm) v(hi) v(lo) v(diff)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_mdac[dc]
let points = length(time)

* r2 as the load copy freezes it, hi and lo in mid-hold, each against the r1 that was sampled
* values between time points are interpolated from the vectors, because meas would print each one
let r2 = v(outp) - v(outm)
let worst = 0
let k = 3
while k lt 9
  let tin = k*tper + tper/2
  let next = floor(mean(time lt tin)*points + 0.5)
  let share = (tin - time[next - 1])/(time[next] - time[next - 1])
  let vr1 = v(diff)[next - 1] + share*(v(diff)[next] - v(diff)[next - 1])
  let tdigit = (k + 1)*tper + tper/4
  let next = floor(mean(time lt tdigit)*points + 0.5)
  let share = (tdigit - time[next - 1])/(time[next] - time[next - 1])
  let hibit = (v(hi)[next - 1] + share*(v(hi)[next] - v(hi)[next - 1])) gt vsupply/2
  let lobit = (v(lo)[next - 1] + share*(v(lo)[next] - v(lo)[next - 1])) gt vsupply/2
  let d2 = hibit - (1 - hibit)*(1 - lobit)
  let tr2 = (k + 1)*tper + tper/2 - 5e-9
  let next = floor(mean(time lt tr2)*points + 0.5)
  let share = (tr2 - time[next - 1])/(time[next] - time[next - 1])
  let vr2 = r2[next - 1] + share*(r2[next] - r2[next - 1])

  * referred to the converter's input, as in the two-stage estimate; digits that leave r2 beyond the
  * next stage's range count as 1000 mV
  let err = abs(d2*0.5 + vr2/2 - vr1)*1000
  if abs(vr2) gt 0.75
    let err = 1000
  end
  echo "sample $&k r1 $&vr1 d2 $&d2 r2 $&vr2 error $&err mV"
  if err gt worst
    let worst = err
  end
  let k = k + 1
end

* largest r2 from the first sample on, transitions included
let tstart = 3.5*tper
let late = time ge tstart
let peak = vecmax(abs(r2)*late)
echo "error_mv = $&worst"
echo "peak_v = $&peak"
.endc
.end
