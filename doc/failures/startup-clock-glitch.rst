Clock edges after EN in the sign-off run
========================================

The sign-off run of commit b8507f4 (extracted detector and comparator) counted 3 edges in
ripple_idle at tt and slow and 7 at fast, at 100 and 200 mVpp alike, where single runs of the
schematic had counted none. The run's waves at fast had COMP high from 0.058 to 0.216 us, during
the supply ramp, and again from 0.315 to 0.744 us, after EN rose at 0.2 us, with no carrier.
ENV followed COMP through the hold timer, and CLK pulsed at 0.234 and 0.365 us. At tt CLK pulsed
once, at 0.269 us.

Cause: the demodulator's start-up hold let ENV through 34 ns after EN. Its capacitor is charged
by a PB copy, and the bias's start-up kick pulls PB low until the bias runs, so the copy charged
the capacitor within tens of ns. The ENV pulses while the detector settles then reached CLK.

Fix: the capacitor is charged through a long PMOS that is always on (w=0.15u l=40u) instead of
the PB copy, so the kick no longer speeds it, and ENV before READY empties the capacitor again.
READY, once up, opens that path. READY then comes 0.31, 0.46 and 0.24 us after the last ENV
pulse at tt, slow and fast (demod testbench), and ripple_idle counted no edge at tt, slow and
fast with 100 mVpp (single runs with signoff sim). A first attempt kept the PB copy and added
only the reset by ENV; at fast the kick recharged the capacitor within 100 ns of the first ENV
pulse and the second one still reached CLK (2 edges).

Not mended: COMP and ENV still pulse while the detector settles after EN. They are inner nets,
and ripple_idle counts ENV edges from 1 us and DATA and CLK edges from the rise of EN.
