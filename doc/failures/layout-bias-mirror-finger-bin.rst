Mirror fingers in another model bin
===================================

With the PMOS mirror drawn in 6 um fingers, the extracted bias gave a load finger of the OTA (15 um by
2 um) 5.97 uA at the typical corner against 6.57 uA from the schematic, 9% less. SKY130's models are
binned by width, and the 6 um fingers fall in another bin than the schematic's devices and the OTA's
15 um fingers. The mirror is now drawn in 12 um fingers, one island a unit, which gives 6.39 uA.
