CMFB refresh plates floating in the operating point
===================================================

With every clock low at time zero, no refresh capacitor plate of the CMFB had a dc path in the
operating point, so the first periods started from wherever gmin left them. In the block bench p1
starts high. In the whole stage the benches start with every clock low, which leaves the refresh plates
to settle during the first periods; the benches measure from the fourth period on.
