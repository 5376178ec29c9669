correction logic under d_cosim: seven samples of known code through the harness

.include correction_cosim.spice

.param vdd=1.8
.param period=200n

* clock and reset

* clk rises at 3T/4 and falls at T/4 of the next period; reset is released at 200 ns, so sample 0's
* d1 is taken at 350 ns and its code is loaded five periods later, at 1350 ns
vclk clk 0 pulse(0 {vdd} {0.75*period} 1n 1n {0.5*period-1n} {period})
vrst rst_n 0 pwl(0 0 {period} 0 {period+1n} {vdd})

* digits

* stage k takes sample n at 2k + 1 + 4 (n + 1) quarters of a period; its line changes half a period
* ahead of that edge and holds for one period
.subckt digit out params: stage=1 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
.param t0={(2*stage+3)*period/4}
vline out 0 pwl(0 0 {t0} 0
+ {t0+1n} {s0*vdd} {t0+period} {s0*vdd} {t0+period+1n} {s1*vdd} {t0+2*period} {s1*vdd}
+ {t0+2*period+1n} {s2*vdd} {t0+3*period} {s2*vdd} {t0+3*period+1n} {s3*vdd} {t0+4*period} {s3*vdd}
+ {t0+4*period+1n} {s4*vdd} {t0+5*period} {s4*vdd} {t0+5*period+1n} {s5*vdd} {t0+6*period} {s5*vdd}
+ {t0+6*period+1n} {s6*vdd})
.ends digit

* codes 0, 1023, 512, 666, 666 with hi=1, lo=0 for each +1 digit, 154, and 447 with comparator offsets
xd1 d1 digit stage=1 s0=0 s1=1 s2=0 s3=1 s4=1 s5=0 s6=0
xhi2 hi2 digit stage=2 s0=0 s1=1 s2=1 s3=0 s4=0 s5=0 s6=1
xlo2 lo2 digit stage=2 s0=0 s1=1 s2=1 s3=1 s4=1 s5=1 s6=1
xhi3 hi3 digit stage=3 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
xlo3 lo3 digit stage=3 s0=1 s1=1 s2=1 s3=0 s4=0 s5=0 s6=1
xhi4 hi4 digit stage=4 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
xlo4 lo4 digit stage=4 s0=1 s1=1 s2=1 s3=1 s4=1 s5=1 s6=0
xhi5 hi5 digit stage=5 s0=0 s1=0 s2=0 s3=1 s4=1 s5=1 s6=0
xlo5 lo5 digit stage=5 s0=1 s1=1 s2=1 s3=1 s4=0 s5=1 s6=1
xhi6 hi6 digit stage=6 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
xlo6 lo6 digit stage=6 s0=1 s1=1 s2=1 s3=1 s4=1 s5=1 s6=1
xhi7 hi7 digit stage=7 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
xlo7 lo7 digit stage=7 s0=1 s1=1 s2=1 s3=0 s4=0 s5=0 s6=1
xhi8 hi8 digit stage=8 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
xlo8 lo8 digit stage=8 s0=1 s1=1 s2=1 s3=1 s4=1 s5=1 s6=1
xhi9 hi9 digit stage=9 s0=0 s1=0 s2=0 s3=1 s4=1 s5=1 s6=0
xlo9 lo9 digit stage=9 s0=1 s1=1 s2=1 s3=1 s4=0 s5=1 s6=0
xhi10 hi10 digit stage=10 s0=0 s1=0 s2=0 s3=0 s4=0 s5=0 s6=1
xlo10 lo10 digit stage=10 s0=1 s1=1 s2=1 s3=1 s4=1 s5=1 s6=1

* the logic

xlogic clk rst_n d1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 hi9 lo9 hi10 lo10
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 correction_cosim
bcode code 0 v=v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5)+64*v(code6)
+ +128*v(code7)+256*v(code8)+512*v(code9)

.control
set num_threads=1
save v(code)
tran 1n 2.8u

* each code in the middle of the period that holds it, and the cleared code just before the first;
* a measure that fails leaves its -1 and counts as an error
let cleared = -1
let code_s0 = -1
let code_s1 = -1
let code_s2 = -1
let code_s3 = -1
let code_s4 = -1
let code_s5 = -1
let code_s6 = -1
meas tran cleared find v(code) at=1.25u
meas tran code_s0 find v(code) at=1.45u
meas tran code_s1 find v(code) at=1.65u
meas tran code_s2 find v(code) at=1.85u
meas tran code_s3 find v(code) at=2.05u
meas tran code_s4 find v(code) at=2.25u
meas tran code_s5 find v(code) at=2.45u
meas tran code_s6 find v(code) at=2.65u
let errors = (abs(cleared) gt 0.25) + (abs(code_s0) gt 0.25) + (abs(code_s1 - 1023) gt 0.25)
let errors = errors + (abs(code_s2 - 512) gt 0.25) + (abs(code_s3 - 666) gt 0.25) + (abs(code_s4 - 666) gt 0.25)
let errors = errors + (abs(code_s5 - 154) gt 0.25) + (abs(code_s6 - 447) gt 0.25)
echo "cosim_errors = $&errors"
.endc

.end
