tayres output swing on a full-scale ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include wired.spice
.include supplies.spice

* ramp from -1 V to +1 V over 32 periods after three periods at -1 V
vdiff diff 0 pwl(0 -1 {3*tper} -1 {35*tper} 1)
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'

.options reltol=1e-4
* print step T/250 (0.8 ns at 5 MS/s), which caps the time step: against T/500 it moved the step
* bench's error at ss_hot by 0.0007 mV (doc/failures/ci-time-print-step.rst)
.tran {tper/250} {35*tper}
.save v(outp) v(outm) v(d) v(diff)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]

* largest differential output from the fourth period on, transitions included
let tstart = 3*tper
let output = v(outp) - v(outm)
let peak = vecmax(abs(output)*(time ge tstart))
echo "peak_v = $&peak"

* held residues, interpolated from the vectors, because meas would print each one
let points = length(time)
let k = 3
while k lt 35
  let tread = (k + 1)*tper - 5e-9
  let next = floor(mean(time lt tread)*points + 0.5)
  let share = (tread - time[next - 1])/(time[next] - time[next - 1])
  let vres = output[next - 1] + share*(output[next] - output[next - 1])
  let tbit = k*tper + tper/2 + 10e-9
  let next = floor(mean(time lt tbit)*points + 0.5)
  let share = (tbit - time[next - 1])/(time[next] - time[next - 1])
  let vbit = v(d)[next - 1] + share*(v(d)[next] - v(d)[next - 1])
  echo "sample $&k residue $&vres bit $&vbit"
  let k = k + 1
end
.endc
.end
