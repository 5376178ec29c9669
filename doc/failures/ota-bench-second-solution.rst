False static error from a second DC solution in the OTA bench
============================================================

At the crossing of slow devices, 0 C and 1.98 V the ``ota`` bench read a static error of 0.92 mV
against 0.40 mV, while its gain was 70 to 74 dB over the whole swing and the ``step`` bench settled to
0.29 mV at the same crossing. The open-loop sweep runs to 1.5 mV each way, where the outputs sit about
1.1 V apart near the rails, and there the DC solution jumps for stretches of up to 0.1 mV to a second
solution near zero output (77 points out of 1,001 went the wrong way). The bench looked for the first
crossing of each output level from the start of the sweep, so it took one of those jumps for the zero
crossing. Each crossing is now searched outward from zero input, which never reaches the region of the
second solution for levels within 0.6 V, and a crossing that is not found voids the run instead of
going on with the sweep's first point. The same crossing then reads 0.119 mV, and the four corners are
unchanged.
