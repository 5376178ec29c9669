Boost capacitor's top plate near the top edge
=============================================

The first bootstrap layout kept the boost capacitor's metal4 3.6 um inside the top edge, but the
``capm`` layer, which is the top plate itself and reaches 0.2 um beyond the metal4 over it, lay 2.9 um
from the edge. The boosted nodes must stay at least 3 um inside the outline, so that no wire of another
block passes near them. The cell was made 0.5 um taller, with the vin wire lengthened to the new top
edge, which leaves the plate 3.4 um inside.
