* stages 3 to 10 of the converter, ideal, for the digits behind the second stage
* each stage tracks its input while its early phase is high and holds it from the phase's fall, as the
* second stage's load copy does, so its digits are valid while the next early phase is low
* thresholds at +/-0.25 V, residue 2 r - d x 1 V; stage 10 is the flash and has no residue

.model tail_track sw vt={vdd/2} vh=0 ron=1k roff=1e15

* decisions as 1 mV wide steps, because the hard steps of a comparison stalled the time step once the
* logic's bridges had tightened the truncation error
.func decide(x) {0.5 + 0.5*tanh(x*2000)}

br2 res2 0 v='v(r2p) - v(r2m)'

s3 res2 held3 phi1a 0 tail_track
c3 held3 0 1p
bhi3 hi3 0 v='{vdd}*decide(v(held3) - 0.25)'
blo3 lo3 0 v='{vdd}*decide(v(held3) + 0.25)'
bres3 res3 0 v='2*v(held3) - decide(v(held3) - 0.25) - decide(v(held3) + 0.25) + 1'

s4 res3 held4 phi2a 0 tail_track
c4 held4 0 1p
bhi4 hi4 0 v='{vdd}*decide(v(held4) - 0.25)'
blo4 lo4 0 v='{vdd}*decide(v(held4) + 0.25)'
bres4 res4 0 v='2*v(held4) - decide(v(held4) - 0.25) - decide(v(held4) + 0.25) + 1'

s5 res4 held5 phi1a 0 tail_track
c5 held5 0 1p
bhi5 hi5 0 v='{vdd}*decide(v(held5) - 0.25)'
blo5 lo5 0 v='{vdd}*decide(v(held5) + 0.25)'
bres5 res5 0 v='2*v(held5) - decide(v(held5) - 0.25) - decide(v(held5) + 0.25) + 1'

s6 res5 held6 phi2a 0 tail_track
c6 held6 0 1p
bhi6 hi6 0 v='{vdd}*decide(v(held6) - 0.25)'
blo6 lo6 0 v='{vdd}*decide(v(held6) + 0.25)'
bres6 res6 0 v='2*v(held6) - decide(v(held6) - 0.25) - decide(v(held6) + 0.25) + 1'

s7 res6 held7 phi1a 0 tail_track
c7 held7 0 1p
bhi7 hi7 0 v='{vdd}*decide(v(held7) - 0.25)'
blo7 lo7 0 v='{vdd}*decide(v(held7) + 0.25)'
bres7 res7 0 v='2*v(held7) - decide(v(held7) - 0.25) - decide(v(held7) + 0.25) + 1'

s8 res7 held8 phi2a 0 tail_track
c8 held8 0 1p
bhi8 hi8 0 v='{vdd}*decide(v(held8) - 0.25)'
blo8 lo8 0 v='{vdd}*decide(v(held8) + 0.25)'
bres8 res8 0 v='2*v(held8) - decide(v(held8) - 0.25) - decide(v(held8) + 0.25) + 1'

s9 res8 held9 phi1a 0 tail_track
c9 held9 0 1p
bhi9 hi9 0 v='{vdd}*decide(v(held9) - 0.25)'
blo9 lo9 0 v='{vdd}*decide(v(held9) + 0.25)'
bres9 res9 0 v='2*v(held9) - decide(v(held9) - 0.25) - decide(v(held9) + 0.25) + 1'

s10 res9 held10 phi2a 0 tail_track
c10 held10 0 1p
bhi10 hi10 0 v='{vdd}*decide(v(held10) - 0.25)'
blo10 lo10 0 v='{vdd}*decide(v(held10) + 0.25)'
