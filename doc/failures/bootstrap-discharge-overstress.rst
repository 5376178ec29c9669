Bootstrap gate discharge overstressed its cascode
=================================================

The usual discharge path of the bootstrapped gate, a cascode with its gate at vdd, put vin + Vt + Vov
(about 2.15 V) across the cascode as the switch turned off. The path is now a stack of three devices
whose top device is gated by the boost capacitor's top plate, so each device sees about vin or about
one threshold. Found with the voltage check of the ``switches`` bench at tt.
