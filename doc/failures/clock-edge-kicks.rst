Clock-edge kicks above vdd in the switches
==========================================

The ``switches`` bench reports the largest voltage across any two terminals of every device over a
full period. In the bootstrapped switch and in the reference switch it is 15 to 26 mV above vdd at
every corner, for less than 0.2 ns at the 0.5 ns clock edges: the gate of the capacitor-to-gate PMOS at
clk rising, the boost capacitor's bottom plate at turn-on, the bottom of the discharge stack at clkb
rising, and the refm gate at enb rising. Two small MIM capacitors (on the PMOS gate and at the bottom
of the discharge stack) halved these kicks. The remainder is left as it is and is not held to a row,
since every static gate driven by such edges shows the same.
