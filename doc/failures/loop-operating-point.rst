Operating point of the loop and noise benches
=============================================

With a rough OTA, CMFB and bias written only to try the benches before the real blocks existed, floating nodes held at their settled voltages alone gave an output common mode 130 to 480 mV from
vcm in hold, because the common-mode gain from cmc to the outputs is near a thousand and the transient
settles cmc only to tens of microvolts. A chord search for the holds then failed from the railed
starting point, and a bisection could not be written reliably in the control language. Each hold is now
its settled voltage plus a correction of gain 50 or 100 from the output's distance to its settled
value, through the same 1 Tohm. At the default gmin the junctions on cmc outweighed the 1 Tohm path and
the correction ran out of range, so the two benches set gmin to 1e-15. The correction acts only below
about 30 kHz, far under the crossovers.
