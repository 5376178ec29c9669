Correction logic hiding unknown digits
======================================

The first cut added each stage's digit with ``if (hi) ... else if (!lo) ...`` statements. An unknown
digit takes the ``else`` branch of such a statement in simulation, so it was read as 0 and the code
stayed known. With the capture edges of the two stage classes swapped on a copy of the RTL, the
``correction`` bench read codes such as 0100000000 where the digits at that edge were unknown, and an
unknown value held in a register could never reach the output that the reset test watches.

The digit is now the arithmetic value hi + (hi | lo) - 1, and the weighted digits are added as two
binary numbers, the hi bits and the (hi | lo) bits with stage 2 the most significant, less the sum
of the weights. Any unknown digit then makes every code bit unknown, and the same swapped-edge copy
reads xxxxxxxxxx. The arithmetic form also synthesises smaller: 136 cells in Yosys, where the same
sum written stage by stage with conditional operators took 354.
