Model fault voided at tt and ff_cold
====================================

The model's planted fault (tests/faults/bias_cascode_tail_short.patch, the long device under the
NMOS cascode bias diode drawn 3 um long instead of 7 um) was first aimed at row sndr_static at every
corner. In the clean-clone run of the change the fault was not caught: signoff reported that no item
of the row went from met to missed, because two of the four runs gave no value.

Cause: under the fault the OTA's gain falls by about 20 dB, and at tt and ff_cold its output no
longer reaches the +/-0.6 V levels inside the ``ota`` bench's +/-1.5 mV input sweep. The bench then
voids its run on purpose (no crossing), so the model had no parameter and exited non-zero. At
ss_hot and ss_cold the bench still measures, and the static SNDR reads 55.2 and 55.8 dB against
57 dB. Milder slips of the same branch (4 to 5 um long, or 8 um wide) either left every corner above
57 dB or voided ff_cold as well.

Fix: row sndr_static is held at ss_hot and ss_cold, the corners at which the specification sets
row (7), so the fault reruns it there alone. The fault itself and the design are unchanged.
