Release block drew current with EN low
======================================

With EN low and a DC supply, bias, detector, release block and comparator drew 1.21 uA at
fast (operating point, deck build/demod/op/release_step_fast, schematic), against 84 nA at tt.

Evidence. The operating point gave 0.92 uA through xbound and the same through xoffassist.

Cause. xoffassist held ASSIST2 at VDD, so the 40 um wide bound device saw the full supply
across its drain with no gate drive, and leaked that much at 70 C.

Fix. While EN is low both assist nodes go to VSS (xoffassist1, xoffassist2, driven by a local
ENB), where they rest while EN is high, and the armed PMOS blocks VS instead. The same
deck then drew 298 nA at fast, 15 nA at tt and 1.3 nA at slow, and every release node sat at
a rail or on its diode. release_ns stayed at 30.2, 45.9 and 18.9 ns at tt, slow and fast
(runs build/demod/rel_tt, rel_slow, rel_fast, all blocks from the schematic).
