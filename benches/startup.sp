tayres start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include wired.spice

* supply and bias rise together from 0 V in 1 us, with the clocks running
vdd_dut vdd_dut 0 pwl(0 0 1u {vdd})
vdd_load vdd_load 0 pwl(0 0 1u {vdd})
ibias_dut ibias_dut 0 pwl(0 0 1u {ibias})
ibias_load ibias_load 0 pwl(0 0 1u {ibias})

* constant input of +0.3 V
einp inp_src 0 vol='0.9 + 0.15'
einm inm_src 0 vol='0.9 - 0.15'

.options reltol=1e-4
* print step T/250 (0.8 ns at 5 MS/s), which caps the time step: against T/500 it moved the step
* bench's error at ss_hot by 0.0007 mV (doc/failures/ci-time-print-step.rst)
.tran {tper/250} {20*tper}
.save v(outp) v(outm) v(d)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]

* the 20th hold: bit 1 and a residue of -0.2 V
* values between time points are interpolated from the vectors, because meas would print each one
let output = v(outp) - v(outm)
let points = length(time)
let tread = 20*tper - 5e-9
let next = floor(mean(time lt tread)*points + 0.5)
let share = (tread - time[next - 1])/(time[next] - time[next - 1])
let vres = output[next - 1] + share*(output[next] - output[next - 1])
let tbit = 19*tper + tper/2 + 10e-9
let next = floor(mean(time lt tbit)*points + 0.5)
let share = (tbit - time[next - 1])/(time[next] - time[next - 1])
let vbit = v(d)[next - 1] + share*(v(d)[next] - v(d)[next - 1])
let err = abs(vres + 0.2)*1000
if vbit lt 0.8
  let err = 1000
end
echo "error_mv = $&err"
.endc
.end
