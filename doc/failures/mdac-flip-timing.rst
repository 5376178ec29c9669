Second stage's output following r1 before the references close
===============================================================

The first cut joined each CF's bottom plate to its output at the fall of phi1a, as the S/H does with
its CF plate. In the second stage CS is still on the input at that edge, so the closed loop put r1
itself on the output until the references closed 10 ns later. With r1 at 0.6 V, the end of the S/H's
swing, `mdac_step` read a peak of 0.633 V against the 0.6 V of row mdac_swing (first cut at tt with
stand-in comparators and reference switches, run outside CI).

The plate now joins the output on the hold phase, together with the reference gates, and the OTA
runs open for the 10 ns between the phases. Its inputs are frozen, so its output moved by less than
70 mV there, and the peak fell to 0.496 V in the same run.
