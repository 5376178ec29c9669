Comparator preamplifier outputs sat too low
===========================================

With standard-threshold PMOS diode loads (2/1 um and 1/1 um) the preamplifier outputs sat at 0.63 V,
which starved the latch input pair, and the decision took 5 to 6 ns. Low-threshold PMOS loads raise the
outputs to about 1.13 V, and the decision takes 0.65 ns at tt.
