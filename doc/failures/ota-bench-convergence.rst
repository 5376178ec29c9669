OTA bench convergence
=====================

The first OTA bench held four copies of the circuit (open loop, hold loop, sampling loop, and one with
the clocked CMFB). Each converged alone, but together the operating point fell into gmin stepping: a
run took over ten minutes at tt and never finished at ss_cold. Its common-mode servos, ideal sources
straight onto cmc, also stopped the transient with a time step too small. The bench now keeps only the
open-loop copy, whose servo drives cmc through 1 Mohm into 1 uF, so it is exact at dc and an ac ground;
it runs in seconds at every corner. The loop margins and the common mode under the real CMFB come from
the whole-stage ``loop`` bench.
