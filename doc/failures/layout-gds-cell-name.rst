Layout cell named after its folder
==================================

Saving with ``save build/layout/core.mag`` renamed the cell to ``build/layout/core``, and the GDS
carried that name, so ``signoff extract`` found no cell ``core``. The script now changes into the
output folder before it saves and writes the GDS.
