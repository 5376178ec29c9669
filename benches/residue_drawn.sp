tayres residue over an input staircase, the stage drawn and extracted whole
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/core.spice
.include ../spice/tayres.spice
.param vdd=1.8
.include harness.spice
xdut inp inm outp outm d phi1 phi1a phi2 refp refm vcm ibias_dut vdd_dut 0 tayres
.include supplies.spice

* the stage and its load copy are the drawn stage's extraction, which carries the wiring between the blocks
.include staircase.spice
.end
