Boost capacitor bottom plate dipped below ground
================================================

At turn-on the bottom plate of the boost capacitor fell to -0.32 V and pulled the gate of the
capacitor-to-gate PMOS with it, which put 2.1 V across the clock inverter's PMOS. The capacitor-to-gate
PMOS was made narrower, the recharge PMOS stronger, and the low-threshold device that lifts the bottom
plate to vin wider, so that it turns on first. The dip is now about 25 mV.
