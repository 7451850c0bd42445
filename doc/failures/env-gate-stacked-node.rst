Hold testbench stopped at the demodulator's ENV gate
====================================================

The hold testbench at the ff_passives_slow crossing (ff, 1.32 V, 70 C, passives wcs) stopped
with 'Timestep too small' at 0.488 us, on commit 79ed5b4 (signoff sim crossings/ferdet.toml
hold, schematic). The demodulator is the hold timer's load there, with EN strapped to VDD, and
its supply is steady from t=0, so the run starts from an operating point.

Evidence. A Newton-iterate trace of that run (newton-trace, 0.4865 to 0.4895 us) put the stacked
node of the gate that passes ENV to the demodulator's logic first: the node between its READY
and ENV devices went from 1.19 V to -1.14 V at the third iterate of the step where ENV rose,
ENVB followed to -3.4 V, and the latch and register nodes reached thousands of volts a few
iterates later. READY was low, so the upper device was off, and ENV had been low, so the node
had kept the charge that the operating point left on it. A copy of the deck cut at 0.6 us
stopped at 1 of 25 supply values within 1.2e-4 of 1.32 V.

Cause. A stacked node left charged between two off devices, emptied at once when its lower
device switched.

Fix. The ENV gate is drawn out of its nand cell, with an NMOS (w=0.15u) that holds its stacked
node at VSS while READY is low. The same cut copy, rebuilt on the mended circuit, completed at
all 25 supply values, and the whole hold testbench at that crossing met both of its rows. The
demodulator testbench still decodes 19 of 19 bits at tt, slow and fast.
