tayres settling after full-scale steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice

* the leaves' schematics, for a configuration that does not list them (signoff/core.toml); where a
* configuration lists a leaf with its layout, signoff drops its copy here
.include ../build/xschem/bootstrap.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/refsw.spice
.include ../build/xschem/clkbuf.spice
.include ../build/xschem/bias.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include wired.spice
.include supplies.spice

* full-scale steps: the input alternates between the ends of the range every period
vdiff diff 0 pwl(0 0.99 {tper} 0.99
+ {tper+1n} -0.99 {2*tper} -0.99 {2*tper+1n} 0.99 {3*tper} 0.99
+ {3*tper+1n} -0.99 {4*tper} -0.99 {4*tper+1n} 0.99 {5*tper} 0.99
+ {5*tper+1n} -0.99 {6*tper} -0.99 {6*tper+1n} 0.99 {7*tper} 0.99)
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'

.options reltol=1e-4
* print step T/250 (0.8 ns at 5 MS/s), which caps the time step: against T/500 it moved the step
* bench's error at ss_hot by 0.0007 mV (doc/failures/ci-time-print-step.rst)
.tran {tper/250} {7*tper}
.save v(outp) v(outm) v(d) v(diff)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_dut[dc]

* residue at the fall of phi2a and 60 ns after phi2 rises, after each step, from the fourth period on
* values between time points are interpolated from the vectors, because meas would print each one
let output = v(outp) - v(outm)
wrdata step_output.txt output
let points = length(time)
let hold = tper/2 - 10e-9
let worst = 0
let worst_60ns = 0
let slew_rise = 1e3
let slew_fall = 1e3
let k = 3
while k lt 7
  let tbit = k*tper + tper/2 + 10e-9
  let next = floor(mean(time lt tbit)*points + 0.5)
  let share = (tbit - time[next - 1])/(time[next] - time[next - 1])
  let vbit = v(d)[next - 1] + share*(v(d)[next] - v(d)[next - 1])
  let tin = k*tper + tper/2 - 20e-9
  let next = floor(mean(time lt tin)*points + 0.5)
  let share = (tin - time[next - 1])/(time[next] - time[next - 1])
  let vin = v(diff)[next - 1] + share*(v(diff)[next] - v(diff)[next - 1])
  let bit = vbit gt vsupply/2
  let ideal = vin - 0.5*(2*bit - 1)
  let tread = (k + 1)*tper - 5e-9
  let next = floor(mean(time lt tread)*points + 0.5)
  let share = (tread - time[next - 1])/(time[next] - time[next - 1])
  let vres = output[next - 1] + share*(output[next] - output[next - 1])
  let err = abs(vres - ideal)*1000
  let err_60ns = 0
  if hold gt 60e-9
    let t60 = k*tper + tper/2 + 65e-9
    let next = floor(mean(time lt t60)*points + 0.5)
    let share = (t60 - time[next - 1])/(time[next] - time[next - 1])
    let vres_60ns = output[next - 1] + share*(output[next] - output[next - 1])
    let err_60ns = abs(vres_60ns - ideal)*1000
  end
  if bit ne (vin gt 0)
    let err = 1000
    let err_60ns = 1000
  end
  echo "sample $&k vin $&vin bit $&bit residue $&vres error $&err mV, 60 ns into the hold $&err_60ns mV"
  if err gt worst
    let worst = err
  end
  if err_60ns gt worst_60ns
    let worst_60ns = err_60ns
  end

  * steepest slope towards the held value over 2 ns in the first 30 ns of the hold: the model takes it
  * as the slew rate, a low estimate where the settling is linear
  * the feedthrough of the plate step moves the output away from its value, so the sign drops it
  let toward = 2*(ideal gt 0) - 1
  let steepest = 0
  let tslope = k*tper + tper/2
  while tslope lt k*tper + tper/2 + 30e-9
    let next = floor(mean(time lt tslope)*points + 0.5)
    let share = (tslope - time[next - 1])/(time[next] - time[next - 1])
    let vfrom = output[next - 1] + share*(output[next] - output[next - 1])
    let tto = tslope + 2e-9
    let next = floor(mean(time lt tto)*points + 0.5)
    let share = (tto - time[next - 1])/(time[next] - time[next - 1])
    let vto = output[next - 1] + share*(output[next] - output[next - 1])
    let steepest = max(steepest, toward*(vto - vfrom)/2)
    let tslope = tslope + 0.25e-9
  end
  if ideal gt 0
    let slew_rise = min(slew_rise, steepest)
  else
    let slew_fall = min(slew_fall, steepest)
  end
  let k = k + 1
end
echo "slew_rise_v_per_ns = $&slew_rise"
echo "slew_fall_v_per_ns = $&slew_fall"
echo "error_mv = $&worst"

* the hold is 40 ns at 10 MS/s, so the 60 ns point exists only at the slower rates
if hold gt 60e-9
  echo "error_60ns_mv = $&worst_60ns"
end
.endc
.end
