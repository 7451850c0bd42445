.subckt ferdet_detector VDD VSS RF NB VS VR

* signal diode, two half units
* 4 um2 each for matching; short and wide so the diode rests at an inversion coefficient
* near 0.1 and stays exponential up to the trip, while its gate capacitance, which couples
* the carrier onto VS, stays below a tenth of C_S
xsig0 VS VS RF WELL sg13_lv_pmos w=8u l=0.5u
xsig1 VS VS RF WELL sg13_lv_pmos w=8u l=0.5u

* replica diode, ten half units on the supply
* five times the signal width at the same sink, so VR sits near n*U_T*ln 5 above VS at rest
xrep0 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep1 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep2 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep3 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep4 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep5 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep6 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep7 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep8 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u
xrep9 VR VR VDD VDD sg13_lv_pmos w=8u l=0.5u

* equal sinks
* 400 nA each from NB (about 530 nA at their drain level); with C_S this gives a
* release slew near 2.7 mV/ns and k near 2
xsinks0 VS NB VSS VSS sg13_lv_nmos w=2u l=2u
xsinks1 VS NB VSS VSS sg13_lv_nmos w=2u l=2u
xsinkr0 VR NB VSS VSS sg13_lv_nmos w=2u l=2u
xsinkr1 VR NB VSS VSS sg13_lv_nmos w=2u l=2u

* node capacitance to VDD, equal on both nodes
* 200 fF sets k = I_D*T/(C_S*n*U_T) near 2 at tt; the replica's larger gate area stands in for part of its share
xcs VDD VS cap_cmim w=11.5u l=11.5u
xcr VDD VR cap_cmim w=10.5u l=10.5u

* signal well follows the higher of RF and VS
* the well rests where leakage leaves it while EN is low, and VS drags it down as the sinks
* start. the switch from RF recharges it with only VDD minus VS of gate drive, so it is 2 um
* wide, one half over each signal unit. at 0.5 um the well took 2 us to recover at slow and
* COMP pulsed again meanwhile
xwell0a WELL VS RF WELL sg13_lv_pmos w=1u l=0.5u
xwell0b WELL VS RF WELL sg13_lv_pmos w=1u l=0.5u
* small, it only conducts in carrier troughs, where VS is the higher node
xwell1 WELL RF VS WELL sg13_lv_pmos w=0.5u l=0.5u

.ends ferdet_detector
