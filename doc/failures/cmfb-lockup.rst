CMFB locked up at ss_hot
========================

The switches that join the refresh capacitors to cmc and to vbcm were NMOS alone. At start-up the
outputs begin near vdd, so cmc is driven high, and above about 1.1 V an NMOS switch at 1.62 V has no
drive left. At ss_hot the refresh then stopped: cmc stayed at 1.5 V in hold and 1.17 V in sampling, the
tail devices went into triode, and the output common mode sat at 0.77 V while sampling. The ``step``
bench read 1.1 mV of residue error and the ``loop`` operating point came out 426 mV from vcm. These
switches are now low-threshold transmission gates like the others. At ss_hot cmc settles at 0.76 V, the
common mode is within 10 mV of vcm in both phases, and the loop operating point is 5 mV from vcm.
