OTA PMOS cascode threshold
==========================

Low-threshold PMOS cascodes at L = 0.5 um gave about a fifth of the output resistance of the standard
device, and the OTA gain fell to about 900. The cascodes are standard pfet_01v8, and their gate bias
(as low as 0.23 V) comes from a replica stack of the same device type in the bias block.
