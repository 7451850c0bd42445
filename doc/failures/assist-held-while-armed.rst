Assist held VS down while it stayed armed
=========================================

With the high-threshold ARM inverter, the supply current at 600 mV rose from 13.7 to 15.3 uA at
tt (current testbench, schematic of every block but the detector and comparator, which were
extracted), past the 15 uA of supply_current_600.

Evidence. A copy of that run with a 0 V source on each path of the release block, averaged over
the testbench's 3 to 7 us window, gave 2.1 uA in the bound device (0.36 uA on the landed
circuit), 4.3 uA from RF into the signal diode (2.6 uA), and 0.38 uA of crowbar current in ARM's
inverter.

Cause. The landed PMOS switch let its current fall as VS came down and ARMB rose. The NMOS
switches keep the bound device at its full 20 uA until ARM falls, so the assist held VS near
0.55 V, fed through the signal diode from RF, for the 100 to 200 ns that ARMB takes to recharge.
ARM's first inverter, 2 um wide and 2 um long, conducted while ARMB sat near its threshold.

Fix. A 2 uA PB copy, switched by FIREB, recharges ARMB once the assist fires, so it ends within some
tens of ns, while a carrier that holds QUIET keeps FIRE low and leaves the arming levels alone.
The inverter's PMOS is 0.5 um wide and its NMOS 6 um long. The same testbench then drew 13.1 uA
at tt and 21.1 uA at fast.
