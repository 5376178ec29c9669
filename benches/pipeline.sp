tayres and mdac: two-stage error and corrected codes over a staircase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.include ../spice/mdac_core.spice
.include ../spice/mdac.spice
.include ../spice/threshold_ladder.spice
.param vdd=1.8
.include clocks.spice

* the S/H, with its wiring from the drawn stage's extraction
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include stage_wires.spice
xwires_dut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut
+ xdut.botp xdut.botm xdut.db xdut.p1 xdut.p1b xdut.p1a xdut.p1ab xdut.p2 xdut.p2b
+ xdut.vbn xdut.vbcn xdut.vbcp xdut.vbp xdut.vbcm stage_wires

* the second stage, sampling while the S/H holds, and a copy of it as its load
xmdac outp outm r2p r2m hi lo phi2 phi2a phi1 ref2p ref2m vcm2 ibias_mdac vdd_mdac 0 mdac
xload r2p r2m load_outp load_outm load_hi load_lo phi1 phi1a phi2 ref2p_load ref2m_load vcm2_load
+ ibias_load vdd_load 0 mdac
cload_outp load_outp 0 1.02p
cload_outm load_outm 0 1.02p

* digit wires to the logic, estimates
cwire_d d 0 20f
cwire_hi hi 0 20f
cwire_lo lo 0 20f

* references of the second stages through 50 ohm
vref2p_src ref2p_src 0 1.4
vref2m_src ref2m_src 0 0.4
rref2p ref2p_src ref2p 50
rref2m ref2m_src ref2m 50
rvcm2 vcm_src vcm2 50
rref2p_load ref2p_src ref2p_load 50
rref2m_load ref2m_src ref2m_load 50
rvcm2_load vcm_src vcm2_load 50

* supplies and bias sinks, each stage on its own
vdd_dut vdd_dut 0 {vdd}
vdd_mdac vdd_mdac 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_dut ibias_dut 0 {ibias}
ibias_mdac ibias_mdac 0 {ibias}
ibias_load ibias_load 0 {ibias}

* stages 3 to 10, ideal, on the bench side
.include pipeline_tail.spice

* the correction logic in Icarus on the digits, clocked from the bench: clk rises in the middle of the
* S/H's hold and falls in the middle of the second stage's, and reset is released after one period
.include correction_cosim.spice
vclk clk 0 pulse(0 {vdd} {0.75*tper} {tedge} {tedge} {tper/2 - tedge} {tper})
vrst rst_n 0 pwl(0 0 {tper} 0 {tper+1n} {vdd})
xlogic clk rst_n d hi lo hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 hi9 lo9 hi10 lo10
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 correction_cosim

* staircase: both ends, both sides of zero and of each threshold of the second stage
vdiff diff 0 pwl(0 0.1 {3*tper} 0.1
+ {3*tper+1n} -0.99 {4*tper} -0.99 {4*tper+1n} -0.8 {5*tper} -0.8
+ {5*tper+1n} -0.7 {6*tper} -0.7 {6*tper+1n} -0.3 {7*tper} -0.3
+ {7*tper+1n} -0.2 {8*tper} -0.2 {8*tper+1n} -0.02 {9*tper} -0.02
+ {9*tper+1n} 0.02 {10*tper} 0.02 {10*tper+1n} 0.2 {11*tper} 0.2
+ {11*tper+1n} 0.3 {12*tper} 0.3 {12*tper+1n} 0.7 {13*tper} 0.7
+ {13*tper+1n} 0.8 {14*tper} 0.8 {14*tper+1n} 0.99 {15*tper} 0.99)
einp inp_src 0 vol='0.9 + v(diff)/2'
einm inm_src 0 vol='0.9 - v(diff)/2'

.options reltol=1e-4
* print step T/125 (1.6 ns at 5 MS/s), which caps the time step
.tran {tper/125} {20.5*tper}
.save v(outp) v(outm) v(d) v(hi) v(lo) v(r2p) v(r2m) v(diff) i(vdd_mdac)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)

.control
set num_threads=1
run
let clock = @vphi1_src[pulse]
let tper = clock[6]
let vsupply = @vdd_mdac[dc]
let points = length(time)

* per sample: the input, D1 in the S/H's hold, r1 as the second stage freezes it, hi and lo in the
* second stage's hold, r2 as its load copy freezes it, and the code, which the logic loads five periods
* after D1 and which is read a half period later
* values between time points are interpolated from the vectors, because meas would print each one
let r1 = v(outp) - v(outm)
let r2 = v(r2p) - v(r2m)
let code = v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)
+ + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9)
let unknown = (abs(v(code0) - 0.5) lt 0.4) + (abs(v(code1) - 0.5) lt 0.4) + (abs(v(code2) - 0.5) lt 0.4)
+ + (abs(v(code3) - 0.5) lt 0.4) + (abs(v(code4) - 0.5) lt 0.4) + (abs(v(code5) - 0.5) lt 0.4)
+ + (abs(v(code6) - 0.5) lt 0.4) + (abs(v(code7) - 0.5) lt 0.4) + (abs(v(code8) - 0.5) lt 0.4)
+ + (abs(v(code9) - 0.5) lt 0.4)
let worst = 0
let worst_r1 = 0
let worst_code = 0
let k = 3
while k lt 15
  let tin = k*tper + tper/2 - 20e-9
  let next = floor(mean(time lt tin)*points + 0.5)
  let share = (tin - time[next - 1])/(time[next] - time[next - 1])
  let vin = v(diff)[next - 1] + share*(v(diff)[next] - v(diff)[next - 1])
  let tbit = k*tper + tper/2 + 10e-9
  let next = floor(mean(time lt tbit)*points + 0.5)
  let share = (tbit - time[next - 1])/(time[next] - time[next - 1])
  let d1 = (v(d)[next - 1] + share*(v(d)[next] - v(d)[next - 1])) gt vsupply/2
  let tr1 = (k + 1)*tper - 5e-9
  let next = floor(mean(time lt tr1)*points + 0.5)
  let share = (tr1 - time[next - 1])/(time[next] - time[next - 1])
  let vr1 = r1[next - 1] + share*(r1[next] - r1[next - 1])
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

  * a digit pattern that leaves r2 beyond the next stage's range counts as 1000 mV
  let estimate = (2*d1 - 1)*0.5 + d2*0.5 + vr2/2
  let err = abs(estimate - vin)*1000
  if abs(vr2) gt 0.75
    let err = 1000
  end
  let err_r1 = abs(vr1 - vin + (2*d1 - 1)*0.5)*1000

  * the code against the ideal code of the held input, a mid-tread quantizer of 1.953 mV steps; a bit
  * that is not at 0 or 1 V is unknown and counts as 1024 codes
  let tcode = (k + 6)*tper + tper/4
  let next = floor(mean(time lt tcode)*points + 0.5)
  let vcode = floor(code[next] + 0.5)
  let ideal = 512 + ceil(vin*512 - 0.5)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 1023
    let ideal = 1023
  end
  let err_code = abs(vcode - ideal)
  if unknown[next] gt 0
    let err_code = 1024
  end
  echo "sample $&k vin $&vin d1 $&d1 r1 $&vr1 d2 $&d2 r2 $&vr2 error $&err mV code $&vcode ideal $&ideal"
  if err gt worst
    let worst = err
  end
  if err_r1 gt worst_r1
    let worst_r1 = err_r1
  end
  if err_code gt worst_code
    let worst_code = err_code
  end
  let k = k + 1
end

* supply power of the second stage alone, from the running integral of its current
let tstart = 3*tper
let charge = integ(i(vdd_mdac))
let next = floor(mean(time lt tstart)*points + 0.5)
let share = (tstart - time[next - 1])/(time[next] - time[next - 1])
let qstart = charge[next - 1] + share*(charge[next] - charge[next - 1])
let idd = (charge[points - 1] - qstart)/(time[points - 1] - tstart)
let power = -idd*vsupply*1000
echo "error_mv = $&worst"
echo "r1_error_mv = $&worst_r1"
echo "code_error = $&worst_code"
echo "power_mw = $&power"
.endc
.end
