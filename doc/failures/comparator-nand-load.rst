Comparator offset from the set-reset latch load
===============================================

The dynamic latch first drove the top device of each NAND stack in the set-reset latch, so the gate
capacitance that it saw depended on the held state. That gave a systematic offset above 8 mV and some
hysteresis. The latch outputs now drive the bottom devices, and the offset with mismatch off is about
-0.1 mV.
