Assist disarmed before it fired at fast
=======================================

With the sensors bounded and the assist's switches made NMOS, driven by ARM from an inverter of
ARMB with its threshold near mid-rail, COMP fell 43 ns later after each 750 ns burst of the
current testbench at fast and 600 mV (3.883 against 3.840 us on the landed circuit), and the
arming level on a slowly falling carrier (100 mV/us from 300 mV, ARMB at VDD/2) rose from 177 to
210 mV at fast, against the 220 mV that the assist must act on.

Evidence. A copy of the fast run cut at 4 us saved ARMB, ARM, QUIET, FIRE and the bound device's
current. Under the 600 mV carrier ARMB sat at 0.41 V, where the landed circuit held it at 0.01 to
0.03 V. As the tank decayed, ARMB crossed the inverter's threshold at 3.830 us, and FIRE rose
3 ns later, so the bound device never conducted and the sinks alone brought VS down.

Cause. The bounded events pull ARMB with a few uA for part of each cycle, against its 0.6 uA
pull-up, where the unbounded ones pulled it with tens of uA. ARMB then sits close to any
threshold near mid-rail. The landed PMOS arm switch, with its source on VS, let go only once ARMB
rose to VS less a PMOS threshold, about 0.75 V at fast.

Fix. ARM's inverter has a weak, long NMOS (0.15 um by 6 um) and a PMOS of 0.5 um by 2 um, which
put its threshold well above mid-rail. The burst's release came back to 3.845 us, and the arming
levels to 137, 119 and 189 mV at tt, slow and fast (ARM at VDD/2 on the same falling carrier),
against 135, 115 and 177 mV on the landed circuit.
