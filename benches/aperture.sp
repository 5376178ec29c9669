tayres sampling instant against the phi1a clock edge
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

* ramps of 10 mV/ns through the reference (+0.5 V) near the fall of phi1a, rising in the even periods
* and falling in the odd ones, so that each held residue is the input's distance from the reference
* at the instant that the stage samples
.param slope=10e6
.param tcross={tper/2 - 5n}
.param span={40n*slope}
vdiff diff 0 pwl(0 {0.5 - span} {tcross - 40n} {0.5 - span} {tcross + 10n} {0.5 + 10n*slope}
+ {tper + tcross - 40n} {0.5 + span} {tper + tcross + 10n} {0.5 - 10n*slope}
+ {2*tper + tcross - 40n} {0.5 - span} {2*tper + tcross + 10n} {0.5 + 10n*slope}
+ {3*tper + tcross - 40n} {0.5 + span} {3*tper + tcross + 10n} {0.5 - 10n*slope}
+ {4*tper + tcross - 40n} {0.5 - span} {4*tper + tcross + 10n} {0.5 + 10n*slope}
+ {5*tper + tcross - 40n} {0.5 + span} {5*tper + tcross + 10n} {0.5 - 10n*slope}
+ {6*tper + tcross - 40n} {0.5 - span} {6*tper + tcross + 10n} {0.5 + 10n*slope})
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'

.options reltol=1e-4
* print step T/250 (0.8 ns at 5 MS/s), which caps the time step: against T/500 it moved the step
* bench's error at ss_hot by 0.0007 mV (doc/failures/ci-time-print-step.rst)
.tran {tper/250} {7*tper}
.save v(outp) v(outm) v(d)

.control
set num_threads=1
run
let clock = @vphi1a_src[pulse]
let tper = clock[6]
let fall = clock[2] + clock[3] + clock[5] + clock[4]/2
let ramp = @vdiff[pwl]
let slope = (ramp[5] - ramp[3])/(ramp[4] - ramp[2])
let tcross = ramp[2] + (0.5 - ramp[3])/slope
let vsupply = @vdd_dut[dc]

* residues at the fall of phi2a from the fourth period on, each with a bit that must be 1
* values between time points are interpolated from the vectors, because meas would print each one
let output = v(outp) - v(outm)
let points = length(time)
let difference = 0
let k = 3
while k lt 7
  let tread = (k + 1)*tper - 5e-9
  let next = floor(mean(time lt tread)*points + 0.5)
  let share = (tread - time[next - 1])/(time[next] - time[next - 1])
  let vres = output[next - 1] + share*(output[next] - output[next - 1])
  let tbit = k*tper + tper/2 + 10e-9
  let next = floor(mean(time lt tbit)*points + 0.5)
  let share = (tbit - time[next - 1])/(time[next] - time[next - 1])
  let vbit = v(d)[next - 1] + share*(v(d)[next] - v(d)[next - 1])
  if vbit lt vsupply/2
    echo "sample $&k decided 0 on an input of +0.5 V"
    let vres = wrong_bit_voids_the_run
  end
  let sense = 1 - 2*(k - 2*floor(k/2))
  echo "sample $&k ramp $&sense residue $&vres"
  let difference = difference + sense*vres/2
  let k = k + 1
end

* a rising and a falling residue differ by twice the slope times the sampling instant's distance
* from the crossing, while a static offset of the stage drops out
let instant = tcross + difference/(2*slope)
let lead = (fall - instant)*1e9
echo "lead_ns = $&lead"
.endc
.end
