Metal3 too close to the dummy capacitors
========================================

Magic's full rules keep metal3 of another net 1.34 um from a MIM capacitor (capm.11). The pads that
take the bottom plates of the top active row down to metal2 were 1.1 um from the dummy row above. The
gap between units was widened from 2.0 to 2.4 um, and the pads sit against the plate's edge.
