Model above the transistors on the agreement ramp
=================================================

On the ``agreement`` ramp at tt (extracted core) the model's residue sat above the transistors' by
about 0.10 mV plus 0.015% of the residue, on both halves of the ramp: 0.117 mV rms, 0.105 mV on
average and 0.193 mV at most. The model took its sampling instant as the bench's phi1a edge plus the
delay of the ``clkbuf`` bench less (CS + CF + Cp)/gm, 1.470 ns ahead of the edge.

Constant. With inputs held at +/-0.5 V, where the residue is zero, the transistors gave 1.1 and
2.0 uV, and a falling ramp of the same slope reversed the sign of the difference (-0.087 mV at zero
residue against +0.103 mV on the rising ramp). Charge injection, clock coupling, kickback and the
summing nodes' asymmetry therefore leave no more than 2 uV, and the constant is the sampling instant:
on the ramp's 0.3125 mV/ns the stage sampled 0.34 ns earlier than the model. A probe of the stage on
the ramp put 0.16 ns of it in the lag of the bottom plates behind the source (50 ohm and the input
switch), 0.09 ns in phi1a reaching its 50% point earlier in the stage than in the ``clkbuf`` bench,
and about 0.13 ns in the phi1a gates opening before that point, with the OTA's gm in the loop 3%
above the ``ota`` bench's (-0.05 ns).

Slope. With DC inputs the transistors' residue at +/-0.4 V is 0.07 to 0.09 mV smaller than the
model's (``.options reltol=1e-6``). The CS/CF ratio that the model reads (1.0000265) is that of the
netlist's MIM units and wiring, and beta would have to fall from 0.438 to about 0.35, or 0.9 pF
more on each summing node, to account for it, so neither reading is at fault. A probe of the summing
nodes and the OTA's input-pair drains splits it: 0.023 mV is the charge that the input pair's
gate-drain capacitance (eight fingers of 1.41 fF and 3.4 fF of wiring) draws as the drains follow
the output by 6.1 mV per volt, which acts as 0.09 fF more CF; 0.017 to 0.025 mV is the OTA's input in
the stage, 8 to 12% above the ``ota`` bench's at the same output; 0.03 to 0.04 mV was not separated.
The model keeps the slope, which is 0.08 mV at the largest residue.

Fix: the ``aperture`` bench (benches/aperture.sp) drives the whole stage with ramps of 10 mV/ns that
cross +0.5 V near the fall of phi1a, rising and falling in turn, and prints ``lead_ns``, the time by
which the stage's sampling instant precedes the bench's phi1a edge, from the difference of the held
residues. The model samples at the edge less that lead at every corner, in the SNDR run as well as
in ``agreement``, and still decides at the edge plus the buffer delay.
