* clocks, references and source impedances of the whole-stage benches

.param fsample=5e6
.param tper={1/fsample}
.param tedge=0.5n
.param tclock={tper/2 - 8n - tedge}
.param ibias={10u*fsample/5e6}

* clocks, 0.5 ns edges through 100 ohm
vphi1a_src phi1a_src 0 pulse(0 {vdd} 3n {tedge} {tedge} {tclock} {tper})
vphi1_src phi1_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {tclock} {tper})
vphi2a_src phi2a_src 0 pulse(0 {vdd} {tper/2 + 3n} {tedge} {tedge} {tclock} {tper})
vphi2_src phi2_src 0 pulse(0 {vdd} {tper/2 + 5n} {tedge} {tedge} {tclock} {tper})
rphi1a phi1a_src phi1a 100
rphi1 phi1_src phi1 100
rphi2a phi2a_src phi2a 100
rphi2 phi2_src phi2 100

* references and common mode through 50 ohm, a set for each stage
vrefp_src refp_src 0 1.15
vrefm_src refm_src 0 0.65
vvcm_src vcm_src 0 0.9
rrefp refp_src refp 50
rrefm refm_src refm 50
rvcm vcm_src vcm 50
rrefp_load refp_src refp_load 50
rrefm_load refm_src refm_load 50
rvcm_load vcm_src vcm_load 50

* input through 50 ohm
rinp inp_src inp 50
rinm inm_src inm 50
