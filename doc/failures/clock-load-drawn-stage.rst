Clock loads of the drawn stage
==============================

With every leaf extracted and the wiring between the blocks taken from the drawn stage, the
``clock_load`` bench could no longer read the drivers' drain currents, because the extracted clock
buffer's devices carry no schematic names. The bench now builds the stage from its blocks, as
spice/tayres.spice does, with an ammeter on each clock output, and takes the charge of each edge
into the stage. That charge leaves out the drivers' own drains, which the buffer's extraction holds.

The first drawing of the stage ran the six clock trunks and vcm down both sides of the core 1 um
apart. Its extraction coupled p1a to p1ab by 60 fF and p1a to p2 by 47 fF, which would have put
glitches of a few hundred millivolts on the held clock and doubled the complementary pair's load.
The trunks now sit 2.5 um apart, vcm runs between p1a and p1ab, only p1a and p1ab come down both
sides (mirrored, to the two gate banks), and phi1 and phi2 come down one side each, since the core's
global lines carry them across. p1a to p1ab is then 1.9 fF and p1a to p2 1.7 fF.

The measured loads still rose well above the block benches' loads: at tt p1a 201, p1ab 231, p1 149,
p1b 174, p2 148 and p2b 149 fF, and at ss_hot p1a 221 and p1ab 256 fF, against 195, 215, 85, 115,
100 and 100 fF. The rise comes from the trunks and the channel lines (about 50 fF on each clock) and
from the extracted leaves' own inputs. benches/clock_loads.spice now gives the clkbuf, offset and
decision benches about 10% over the largest (245, 280, 165, 192, 163 and 165 fF), which makes those
benches harder, and rows clock_load_* hold the measured loads under them. With the heavier loads
``signoff sim signoff/tayres.toml clkbuf decision`` read the phi1a lead at 2.07 ns at worst and the
comparator's decision at ss_cold at 2.91 ns, against 3 ns.
