* supplies and bias sinks: the stage under test is fed alone, so its current is its own
vdd_dut vdd_dut 0 {vdd}
vdd_load vdd_load 0 {vdd}
ibias_dut ibias_dut 0 {ibias}
ibias_load ibias_load 0 {ibias}
