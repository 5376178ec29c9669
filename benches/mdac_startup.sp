mdac start-up from a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/mdac_core.spice
.include ../spice/mdac.spice
.include ../spice/threshold_ladder.spice
.param vdd=1.8
.include mdac_drive.spice
xmdac inp inm outp outm hi lo phi2 phi2a phi1 ref2p ref2m vcm2 ibias_mdac vdd_mdac 0 mdac

* supply and bias rise together from 0 V in 1 us, with the clocks running
vdd_mdac vdd_mdac 0 pwl(0 0 1u {vdd})
vdd_load vdd_load 0 pwl(0 0 1u {vdd})
ibias_mdac ibias_mdac 0 pwl(0 0 1u {ibias})
ibias_load ibias_load 0 pwl(0 0 1u {ibias})

* constant r1 of +0.3 V: d2 = +1 and r2 = -0.4 V
vdiff diff 0 0.3

.options reltol=1e-4
* print step T/125 (1.6 ns at 5 MS/s), which caps the time step
.tran {tper/125} {20.5*tper}
.save v(outp) v(outm) v(hi) v(lo)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_mdac[dc]

* the 20th hold, which ends as phi1a falls in the 21st period
* values between time points are interpolated from the vectors, because meas would print each one
let r2 = v(outp) - v(outm)
let points = length(time)
let tread = 20*tper + tper/2 - 5e-9
let next = floor(mean(time lt tread)*points + 0.5)
let share = (tread - time[next - 1])/(time[next] - time[next - 1])
let vr2 = r2[next - 1] + share*(r2[next] - r2[next - 1])
let tdigit = 20*tper + tper/4
let next = floor(mean(time lt tdigit)*points + 0.5)
let share = (tdigit - time[next - 1])/(time[next] - time[next - 1])
let hibit = (v(hi)[next - 1] + share*(v(hi)[next] - v(hi)[next - 1])) gt vsupply/2
let lobit = (v(lo)[next - 1] + share*(v(lo)[next] - v(lo)[next - 1])) gt vsupply/2

* referred to the converter's input
let err = abs(vr2 + 0.4)/2*1000
if hibit lt 1 | lobit lt 1
  let err = 1000
end
echo "error_mv = $&err"
.endc
.end
