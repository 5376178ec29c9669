Summing-node coupling on the CF side
====================================

The first extraction gave each summing node 2.7 fF more coupling on the CF side than on the CS side,
against 0.2 fF allowed. Nearly all of it was the unity-feedback gate itself: the metal1 and local
interconnect over its source and drain contacts face each other along the whole finger (6 um of nfet
and 12 um of pfet), across the gate. Three changes brought it within the budget:

- The unity-feedback gates are drawn with metal1 over only a quarter of each contact strip, at the
  bottom for the output and at the top for the summing node, where each strap leaves. This halved
  their coupling to 1.3 fF; the local interconnect strips remain.
- A vss metal4 shield runs in every gap between capacitor columns, so no top plate sees the bottom
  plate of a neighbouring column. Before, the two Cfm columns in the middle of the array faced each
  other and gave sump 0.1 fF more than sumn on the CF side.
- On the CS columns the bottom-plate straps between rows are widened by 2.4 um towards the top-plate
  straps (the ``trim`` value in ``layout/core.tcl``), which adds the missing coupling on the CS side.

``layout/coupling.py`` prints the figures from ``build/extracted/core.spice``. The trim must be set
again after any change near the summing nodes.
