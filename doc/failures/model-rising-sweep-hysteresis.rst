Model testbench's rising sweep started inside the hysteresis
============================================================

The model testbench stopped at fast in the sign-off run of commit cbc996e with "a sweep never
crossed its level, or started past it": COMP stayed high over the whole rising sweep of VS from
VR − 40 mV to VR + 10 mV.

Evidence. The forced deck of that run (build/signoff/ferdet/spec/model/fast) falls at VR − 44 mV
on its falling sweep, with the release block of commit cbc996e and with that of commit 38baca4
alike, so the comparator's falling trip at fast lies below the rising sweep's start. The sweep
before it, the VS load up to VR + 286 mV, leaves COMP high, and ngspice continues each DC sweep
from the last solution. With the release block of 38baca4 that continuation landed on the low
state at VR − 40 mV, and with the block of cbc996e on the high one. Both are solutions there.

Cause. The deck's rule that each sweep starts outside the hysteresis did not hold at fast, and
which state Newton found at the start was chance.

Fix. The rising sweep starts at VR − 100 mV, like the falling sweep's end, where COMP has one
state only. The same forced deck then rose at VR − 8.5 mV at fast, the rising trip that the
datasheet gives.
