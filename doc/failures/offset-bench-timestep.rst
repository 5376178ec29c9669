Offset bench time step
======================

The offset search stopped with "Timestep too small" at a PWL breakpoint after about 100 ns with a 20 ps
step, and passed with 10 ps; the cause was not found. With mismatch off the offset found spread from
-0.05 to -0.44 mV between 10 ps and 100 ps steps. The search steps end at 105 ns, before the input
step, and keep 20 ps; the final decision run uses 10 ps. The step sizes are fixed in the deck.
