tayres residue over an input staircase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include supplies.spice

* wiring between the blocks, from the drawn stage's extraction
.include wired.spice

.include staircase.spice
.end
