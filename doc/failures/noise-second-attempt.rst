Input-referred noise (second attempt)
=====================================

The ``noise`` bench now counts the stage's own devices. In each frozen phase it takes the charge that
the phase leaves on a set of summing nodes, integrated from the current through the unity-feedback
gates, so the charge on the OTA's gate and on the summing-node wiring is included. In sampling this is
the stage's own charge, referred to the input through CS. In hold it is the charge that the load copy
samples, referred through the load copy's CS and the stage's CS/CF. The bench takes both gains from an
ac run at 10 kHz, and from them it reads CS and CF as 1.500 and 1.501 pF and the load copy's CS as
1.500 pF. Each device's integrated noise from ``.noise`` (1 kHz to 10 GHz) is then assigned to the
stage, to the load copy or to the bench. ngspice has no periodic noise analysis, so the figure remains
an estimate from ``.noise`` in each frozen phase.

Result
------

At typical and 100 C, on the working tree's circuit with its wire estimates in
``benches/core_wires.spice``, the run gave ``input_mv`` = 0.255 mV against the 0.3 mV of row (4).
The load copy's and the bench's shares are printed beside the figure and are not counted in it.

.. list-table:: Noise at the input, mV rms
   :header-rows: 1

   * - Phase
     - Stage's own
     - Load copy's own
     - Bench
   * - Sampling
     - 0.214
     - 0.001
     - 0.013
   * - Hold
     - 0.139
     - 0.185
     - 0.000

.. list-table:: Stage's own noise at the input by block, mV rms
   :header-rows: 1

   * - Block
     - Sampling
     - Hold
   * - OTA input pair
     - 0.164
     - 0.120
   * - OTA NMOS cascodes
     - 0.054
     - 0.016
   * - OTA PMOS cascodes
     - 0.034
     - 0.010
   * - OTA PMOS loads
     - 0.089
     - 0.061
   * - OTA tail, vbn units
     - 0.016
     - 0.000
   * - OTA tail, cmc units
     - 0.011
     - 0.000
   * - phi1a gates
     - 0.051
     - 0.024
   * - input switches
     - 0.044
     - 0.000
   * - reference switches
     - 0.000
     - 0.017
   * - CMFB
     - 0.015
     - 0.007
   * - bias
     - 0.045
     - 0.000
   * - comparator
     - 0.004
     - 0.002
   * - clock buffers
     - 0.001
     - 0.000
   * - total
     - 0.214
     - 0.139

The OTA dominates both phases, as in the first attempt. The input switches conduct in sampling only.
The tail and bias shares also appear in sampling alone, and their path was not examined.

Check of the measure
--------------------

The charge sense of the bench, with the same band and the same gain at 10 kHz, was run once outside signoff at
typical and 100 C on a switch into a known capacitor.

.. list-table:: Known answers, uV rms
   :header-rows: 1

   * - Case
     - Measured
     - Expected
   * - 1 kohm into 1 pF
     - 71.4
     - 71.8, sqrt(kT/C)
   * - 1 kohm into 1 pF, with 0.5 pF more from the summing node to ground
     - 87.6
     - 87.9, sqrt(kT(C + Cp))/C
   * - ``nfet_01v8_lvt`` 6/0.15 um at 0.9 V, gate at 1.8 V, into 1 pF
     - 66.5
     - 71.8, sqrt(kT/C)

The resistor cases agree within 0.5 %, which is the part of the noise above 10 GHz. From the plates of
the capacitor alone the second case would read 58.6 uV. The kit switch reads 7 % low, and still 6.5 %
low when the band reaches 1 THz, so the difference lies in the kit's thermal-noise model of a
transistor at zero drain voltage rather than in the measure.

Limits of the run
-----------------

In the frozen hold the comparator's latch settles at its balanced point (``d`` and ``db`` both at
1.105 V), so both bottom plates sit at ``refp``, whereas the transient leaves ``botm`` at ``refm``
(0.65 V). The reference switches and the 50 ohm reference resistors therefore reach the output in
common mode, which is why the bench's share in hold is near zero. The OTA's share depends on the
impedance at the bottom plates, which is low in either state.
