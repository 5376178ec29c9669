Second stage's output during the gaps between its phases
========================================================

The first cut joined each CF's bottom plate to its output at the fall of phi1a, as the S/H does with
its CF plate. In the second stage CS is still on the input at that edge, so the closed loop put r1
itself on the output until the references closed 10 ns later. With r1 at 0.6 V, the end of the S/H's
swing, `mdac_step` read a peak of 0.633 V against the 0.6 V of row mdac_swing (first cut at tt with
stand-in comparators and reference switches, run outside CI).

The second attempt joined the plate on the hold phase p2 alone, together with the reference gates.
That cleared the start of the hold (peak 0.496 V with the stand-ins), but with the drawn comparators
and the transistor reference switches the loop was open for the 6 ns between the fall of p2 and the
rise of p1a. The reference gates' charge, about 45 mV on each bottom plate, reached the open OTA and
drove the output to 1.05 V (`signoff sim signoff/mdac.toml mdac_step --corner tt`).

The plate gate now follows a NOR latch in `mdac_core`, set by p2 and reset by p1a, so the loop stays
shut through CF from the start of the hold until the OTA returns to unity feedback. The same run reads
a peak of 0.568 V, reached 3 ns after the hold, when the reference gates' charge on the floating CS
plates appears on the output through the closed loop. The residue is read before that, and the error
is unchanged (0.286 mV).
