* staircase of the residue benches: one input a period after three periods of warm-up, the residue
* error at the fall of phi2a with its bit, and the supply power of the stage under test
vdiff diff 0 pwl(0 0.2 {3*tper} 0.2
+ {3*tper+1n} -0.99 {4*tper} -0.99 {4*tper+1n} -0.75 {5*tper} -0.75
+ {5*tper+1n} -0.5 {6*tper} -0.5 {6*tper+1n} -0.3 {7*tper} -0.3
+ {7*tper+1n} -0.12 {8*tper} -0.12 {8*tper+1n} -0.01 {9*tper} -0.01
+ {9*tper+1n} 0.015 {10*tper} 0.015 {10*tper+1n} 0.12 {11*tper} 0.12
+ {11*tper+1n} 0.3 {12*tper} 0.3 {12*tper+1n} 0.5 {13*tper} 0.5
+ {13*tper+1n} 0.75 {14*tper} 0.75 {14*tper+1n} 0.99 {15*tper} 0.99)
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'

.options reltol=1e-4
* print step T/250 (0.8 ns at 5 MS/s), which caps the time step: against T/500 it moved the step
* bench's error at ss_hot by 0.0007 mV (doc/failures/ci-time-print-step.rst)
.tran {tper/250} {15*tper}
.save v(outp) v(outm) v(d) v(diff) i(vdd_dut)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_dut[dc]

* residue at the fall of phi2a, bit in mid-hold
* values between time points are interpolated from the vectors, because meas would print each one
* an input beyond 20 mV must give the bit of its sign; closer in, the chosen bit is judged
let output = v(outp) - v(outm)
let points = length(time)
let worst = 0
let bit_errors = 0
let k = 3
while k lt 15
  let tread = (k + 1)*tper - 5e-9
  let next = floor(mean(time lt tread)*points + 0.5)
  let share = (tread - time[next - 1])/(time[next] - time[next - 1])
  let vres = output[next - 1] + share*(output[next] - output[next - 1])
  let tbit = k*tper + tper/2 + 10e-9
  let next = floor(mean(time lt tbit)*points + 0.5)
  let share = (tbit - time[next - 1])/(time[next] - time[next - 1])
  let vbit = v(d)[next - 1] + share*(v(d)[next] - v(d)[next - 1])
  let tin = k*tper + tper/2 - 20e-9
  let next = floor(mean(time lt tin)*points + 0.5)
  let share = (tin - time[next - 1])/(time[next] - time[next - 1])
  let vin = v(diff)[next - 1] + share*(v(diff)[next] - v(diff)[next - 1])
  let bit = vbit gt vsupply/2
  let err = abs(vres - vin + 0.5*(2*bit - 1))*1000
  if abs(vin) gt 0.02 & bit ne (vin gt 0)
    let bit_errors = bit_errors + 1
    let err = 1000
  end
  echo "sample $&k vin $&vin bit $&bit residue $&vres error $&err mV"
  if err gt worst
    let worst = err
  end
  let k = k + 1
end

* supply power of the stage under test alone, from the running integral of its current
let tstart = 3*tper
let charge = integ(i(vdd_dut))
let next = floor(mean(time lt tstart)*points + 0.5)
let share = (tstart - time[next - 1])/(time[next] - time[next - 1])
let qstart = charge[next - 1] + share*(charge[next] - charge[next - 1])
let idd = (charge[points - 1] - qstart)/(time[points - 1] - tstart)
let power = -idd*vsupply*1000
echo "error_mv = $&worst"
echo "bit_errors = $&bit_errors"
echo "power_mw = $&power"
.endc
