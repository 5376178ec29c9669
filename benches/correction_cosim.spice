* correction logic under d_cosim: digits and clock in as analog nodes, the code out as analog bits

* The deck that includes this file gives .param vdd. The Verilog is compiled ahead of the run
* (make rtl-check writes build/rtl/correction_cosim.vvp). Every bridge has the same 100 ps delay, so
* the digits keep their place against clk. An unknown code bit reads 0.5 V.

.subckt correction_cosim clk rst_n d1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 hi9 lo9
+ hi10 lo10 code0 code1 code2 code3 code4 code5 code6 code7 code8 code9

ainputs [clk rst_n d1 hi2 lo2 hi3 lo3 hi4 lo4 hi5 lo5 hi6 lo6 hi7 lo7 hi8 lo8 hi9 lo9 hi10 lo10]
+ [clk_d rst_n_d d1_d hi2_d lo2_d hi3_d lo3_d hi4_d lo4_d hi5_d lo5_d hi6_d lo6_d hi7_d lo7_d hi8_d lo8_d
+ hi9_d lo9_d hi10_d lo10_d] correction_inputs
.model correction_inputs adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* input vector most significant bit first: clk, rst_n, d1, then hi and lo of stages 2 to 10
alogic [clk_d rst_n_d d1_d hi2_d lo2_d hi3_d lo3_d hi4_d lo4_d hi5_d lo5_d hi6_d lo6_d hi7_d lo7_d
+ hi8_d lo8_d hi9_d lo9_d hi10_d lo10_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] correction_logic
.model correction_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/correction_cosim.vvp"] delay=100p

aoutputs [code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d code8_d code9_d]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9] correction_outputs
.model correction_outputs dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n

.ends correction_cosim
