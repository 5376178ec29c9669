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

First fix: row sndr_static was held at ss_hot and ss_cold, the corners at which the specification sets
row (7), so the fault reran it there alone. The fault itself and the design were unchanged.

Repair: a measurement must report a bad OTA rather than fail on it. The ``ota`` bench now finds its
window first, with sweeps outward from zero input to +/-100 mV in 40 uV steps until the output passes
+/-0.7 V, which holds for any gain above 20 dB, and then sweeps that window in 1,000 steps for the
crossings. The healthy OTA's figures are unchanged within the finer step (static error 0.126 mV at tt).
Under the fault the bench now measures at every corner (static error 1.20 to 2.06 mV), and row
sndr_static is held at every corner again: 61.78 to 61.81 dB on the design, 53.2 (tt), 55.1 (ss_hot),
55.7 (ss_cold) and 50.7 dB (ff_cold) under the fault, from ``signoff sim signoff/tayres.toml
model_static`` at the four corners on the design and on a copy with the patch applied.
