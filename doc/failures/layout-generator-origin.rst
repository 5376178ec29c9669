Kit devices drawn on top of each other
======================================

The first layout script called the kit's drawing procedures (``sky130::*_draw``) straight into the top
cell after setting the box to each device's place. Those procedures reset the box to the origin before
they draw, because they are meant to fill a fresh cell, so all fifty capacitor units landed on one
spot. Each device size is now drawn once into a cell of its own, placed as instances, and the top cell
is flattened into ``core`` at the end.
