Slow common-mode convergence after the first operating point
============================================================

The whole-stage benches start with every clock low, so the CMFB control node and refresh plates begin
where gmin leaves them and the outputs start near vdd (1.69 V common mode at tt). With 100 fF refresh
capacitors against 200 fF sense capacitors the output common mode closed only 60% of its error each
period, and the ``step`` bench still read 40 mV of residue error in its third period. The refresh
capacitors are now 200 fF, equal to the sense capacitors, so the control node takes half its error each
phase: the common mode is within 8 mV of vcm by the fourth period and the residue error there is
0.32 mV at tt. The ``residue``, ``step`` and ``ramp`` benches measure from the fourth period on, and
``loop`` and ``noise`` settle for four periods.
