Sensor bound devices loaded SENSE
=================================

The first cut of the sensor current bound put an NMOS of 6 um by 2 um between each event sensor
and SENSE. The supply current at 600 mV fell to 17.1 uA at tt and 24.3 uA at fast, but the
release at slow and 600 mV rose from 53.1 to 62.8 ns, and the detector's part of it (cut to VS
below VR, crest phase) from 27.2 to 39.8 ns (release testbench, schematic of the bias and release
block, detector and comparator extracted).

Evidence. A copy of the slow run saved SENSE, QUIET, FIRE, LIMIT and the sensors' drain currents.
Within 2 ns of the cut both sensors were back at their rest current, but SENSE took 30 ns to fall
from 0.49 to 0.37 V, and the six-fold mirror kept QUIET below its inverter's threshold all that
time. FIRE rose 31 ns after the cut.

Cause. The series devices are in saturation with their sources on SENSE, so about 56 fF of
gate-source capacitance each sat on a node that carried some 6 fF before. The SENSE diode
discharges it with its own falling current, as the release block's design note says of the
mirrors.

Fix. The series devices are 1 um by 0.13 um, and the copy that sets LIMIT is a minimum-length
device too. With that alone the release at slow was 49.0 ns and the crest sensor peaked at 7.4 uA
under the 600 mV carrier, against about 40 uA without a bound.
