Threshold preamplifier pairs switched at the threshold
======================================================

With one input pair on inp and inm and the other on thp and thm, each pair sees the full 250 mV
differential at the threshold. At 5 uA a pair this is beyond full switching, so the preamplifier's gain at
the threshold fell to 0.04 with 16/0.5 um pairs and to 0.6 with 2/2 um low-threshold pairs, and the
trip point's sigma from mismatch was 23 mV in a DC sweep of the preamplifier alone. The pairs were
regrouped so that one compares inp with thp and the other inm with thm. Both pairs are then balanced at
the threshold, the gain is about 4 at every corner, and the sigma of the same sweep fell to about 5 mV.
