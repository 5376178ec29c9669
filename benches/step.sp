tayres settling after full-scale steps
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include supplies.spice

* full-scale steps: the input alternates between the ends of the range every period
vdiff diff 0 pwl(0 0.99 {tper} 0.99
+ {tper+1n} -0.99 {2*tper} -0.99 {2*tper+1n} 0.99 {3*tper} 0.99
+ {3*tper+1n} -0.99 {4*tper} -0.99 {4*tper+1n} 0.99 {5*tper} 0.99
+ {5*tper+1n} -0.99 {6*tper} -0.99 {6*tper+1n} 0.99 {7*tper} 0.99)
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'

.options reltol=1e-4
.tran 0.1n {7*tper}
.save v(outp) v(outm) v(d) v(diff)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_dut[dc]

* residue at the fall of phi2a, after each step, from the fourth period on
let worst = 0
let k = 3
while k lt 7
  let tread = (k + 1)*tper - 5e-9
  let tbit = k*tper + tper/2 + 10e-9
  let tin = k*tper + tper/2 - 20e-9
  meas tran vresp find v(outp) at=$&tread
  meas tran vresm find v(outm) at=$&tread
  let vres = vresp - vresm
  meas tran vbit find v(d) at=$&tbit
  meas tran vin find v(diff) at=$&tin
  let bit = vbit gt vsupply/2
  let err = abs(vres - vin + 0.5*(2*bit - 1))*1000
  if bit ne (vin gt 0)
    let err = 1000
  end
  echo "sample $&k vin $&vin bit $&bit residue $&vres error $&err mV"
  if err gt worst
    let worst = err
  end
  let k = k + 1
end
echo "error_mv = $&worst"
.endc
.end
