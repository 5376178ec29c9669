* shared stimulus for whole-stage benches: clocks, references, source impedances and the load copy
* a deck adds the stage under test, the supplies vdd_dut and vdd_load, the bias sinks and the input sources inp_src and inm_src
.include clocks.spice

* load: a copy of the stage clocked in the other phase
xload outp outm load_outp load_outm load_d phi2 phi2a phi1 refp_load refm_load vcm_load ibias_load vdd_load 0 tayres

* load of the load stage: its own next stage, estimated as 1 pF a side with 20 fF of junctions
cload_outp load_outp 0 1.02p
cload_outm load_outm 0 1.02p
