Threshold decision run left d low at ff_cold
============================================

The decision time is measured in a second decision just beyond the trip point, after a first decision
with d low. At ff_cold, with the extracted clock buffer and bias, 1 mV beyond the trip point left d low,
because the latch carries 1 to 2 mV of its last decision into the next, while the search sees each
decision from a fresh start. The measure found no edge and voided the run. The overdrive was raised to
3 mV, which is about a tenth of the threshold budget, and the decision then takes 0.47 ns at ff_cold.
