Assist switches below the bound device threw NB down
====================================================

With the assist's switches made NMOS devices between the bound device xbound and VSS, the
release at slow and 600 mV rose from 53.1 to 89.6 ns, and at tt from 34.5 to 63.1 ns (release
testbench, schematic of bias and release block, detector and comparator extracted, on the
uncommitted circuit of this change).

Evidence. A copy of the slow run saved the release block's and the comparator's nodes. While the
carrier was on and the assist armed but not fired, the bound device's source ASSIST1 sat at
0.35 V, charged through xbound itself. When FIRE rose, ASSIST1 fell to VSS within 2 ns and VS
fell below VR 5 ns later, as it should. COMP then took 48 ns more to fall: the comparator's X
node rose in 20 ns, but its second stage's output Y fell from 1.06 to 0.36 V over 35 ns, against
a few ns before, because the sink of eight NB fingers had lost most of its current.

Cause. The bound device is 40 um by 2 um, about 80 um² of gate. With its source moving 0.35 V
at every firing, its gate-source capacitance pulled a charge of roughly 0.1 pC out of NB, and
the bias line, fed by a 200 nA diode, needs hundreds of ns to recover. Every NB sink of the
receiver, the comparator's among them, is starved meanwhile.

Fix. The switches stay NMOS, driven by the active-high ARM and FIRE, but sit between VS and the
bound device, whose source stays on VSS as before. Neither switch then depends on a gate at VDD
while VS rises above VDD: the top one (ARM) passes VS only up to VDD less a threshold onto the
node between the switches, and the lower one (FIRE) is off with its source held at VSS by the
bound device.
