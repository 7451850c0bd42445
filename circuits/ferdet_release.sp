.subckt ferdet_release VDD VSS EN RF NB PB VS VR

* clamp reference
* one replica half unit at a tenth of the replica's current sits at VR
xcopy VRC VRC VDD VDD sg13_lv_pmos w=8u l=0.5u
xcopysink VRC NB VSS VSS sg13_lv_nmos w=0.4u l=2u
* a PMOS diode below it at the same current sets the clamp gate
xgate GATE GATE VRC VDD sg13_lv_pmos w=8u l=0.5u
xgatesink GATE NB VSS VSS sg13_lv_nmos w=0.4u l=2u

* vs clamp
* a tenth of the gate diode's width, so it carries about 10 nA with VS at VR and one e-fold
* more for every n*U_T above, like the diodes whose level it tracks
xclamp VSS GATE VS VDD sg13_lv_pmos w=0.8u l=0.5u

* carrier event sensors
* a matched PMOS pair biased like the replica, so each carries I_B at rest and one e-fold more
* for every n*U_T of carrier: the crest sensor from RF with its gate on BIAS, the trough sensor
* from VDD with its gate on RF coupled onto BIAS. four fingers each (I_B near 250 nA at tt), so
* SENSE lets go within a few ns of a decaying carrier and its mirrors can be wide
xsensebias BIAS BIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=4
xsensebiass BIAS NB VSS VSS sg13_lv_nmos w=4u l=8u ng=4
* holds BIAS against the carrier that the crest sensor's gate capacitance couples onto it
xsensebiasc VDD BIAS cap_cmim w=12u l=12u
* well on its source, like the bias diode and the trough sensor
xcrest CRESTD BIAS RF RF sg13_lv_pmos w=4u l=1u ng=4
xtrough TROUGHD TROUGH VDD VDD sg13_lv_pmos w=4u l=1u ng=4

* sensor current bound
* each sensor reaches SENSE through an NMOS whose gate sits at LIMIT, so once an event is
* registered its current stops near a few uA instead of growing with the carrier. the series
* device takes the rest of RF's swing off the crest sensor's drain. minimum length, because
* its gate-source capacitance loads SENSE: at 6 um by 2 um it held SENSE up for tens of ns
* after the carrier and delayed the assist
xcrestlimit CRESTD LIMIT SENSE VSS sg13_lv_nmos w=1u l=0.13u
xtroughlimit TROUGHD LIMIT SENSE VSS sg13_lv_nmos w=1u l=0.13u
* two PB copies into a copy of the series device over a copy of the SENSE diode, so the bound
* follows the bias current. 0.3 um wide: at 0.15 um the copies' mismatch spread the bound so
* far that some parts never armed under a 600 mV carrier at slow
xlimitsource LIMIT PB VDD VDD sg13_lv_pmos w=4u l=2u ng=2
xlimittop LIMIT LIMIT LIMITMID VSS sg13_lv_nmos w=0.3u l=0.13u
xlimitbottom LIMITMID LIMITMID VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* holds LIMIT against the drain swing that the series devices couple onto it every cycle
xlimitc LIMIT VSS cap_cmim w=8u l=8u
* 100 fF and about 330 kohm pass the carrier onto the trough sensor's gate and hold it at BIAS
* between bits. 33 ns, so TROUGH is back at BIAS within a few carrier periods after a large
* carrier
xcouple RF TROUGH cap_cmim w=8u l=8u
xcoupler TROUGH BIAS VSS rhigh w=0.5u l=100u

* event threshold
* a sink of four times the bias sink's fingers takes 4 I_B, twice the sensors' rest current,
* so only an event's excess reaches the SENSE diode; one sensor passes 4 I_B at about
* 1.4 n*U_T of carrier
xsubtract SENSE NB VSS VSS sg13_lv_nmos w=16u l=8u ng=16
* minimum length, so that SENSE carries little gate capacitance and its diode lets go within
* a few ns of the last event. 2 um wide, for the sensors' larger current
xevent SENSE SENSE VSS VSS sg13_lv_nmos w=2u l=0.13u

* fire timer
* events pull QUIET low through 1.5 times the SENSE diode against a PB copy of about 0.8 uA.
* QUIET carries only device capacitance, so once events stop the small inverters fire the assist
* as soon as it recharges past mid-rail, which takes longer than the gap between events near the
* threshold
xquietpull QUIET SENSE VSS VSS sg13_lv_nmos w=3u l=0.13u
xquietup QUIET PB VDD VDD sg13_lv_pmos w=8u l=2u
* threshold near mid-rail, so that at fast QUIET does not fire in the gaps of a steady
* carrier near the threshold
xquietn FIREB QUIET VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xquietp FIREB QUIET VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xfiren FIRE FIREB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xfirep FIRE FIREB VDD VDD sg13_lv_pmos w=0.6u l=0.5u

* arming timer
* events pull ARMB low through 0.75 times the SENSE diode against a PB copy of about 0.6 uA,
* so arming needs larger events than holding QUIET, and a steady carrier that arms the assist
* also holds QUIET (nominal levels 98 against 90 mV at slow, 151 against 135 mV at fast).
* without a firing ARMB recharges on about 100 fF within 100 to 200 ns after the carrier and
* ends the assist, which never acts at rest. the mirror is a quarter wider than before the
* bound, because with bounded events some parts never armed at slow
xarmpull ARMB SENSE VSS VSS sg13_lv_nmos w=1.5u l=0.13u
xarmup ARMB PB VDD VDD sg13_lv_pmos w=6u l=2u ng=3
xarmc ARMB VSS cap_cmim w=8u l=8u
* long devices, because ARMB crosses the threshold slowly once per bit. the weak NMOS puts the
* threshold well above mid-rail: bounded events hold ARMB less far down than unbounded ones,
* and with a mid-rail threshold the assist disarmed at fast before it fired. 6 um long, so the
* inverter draws little while ARMB sits between the rails
xarmn ARM ARMB VSS VSS sg13_lv_nmos w=0.15u l=6u
xarmp ARM ARMB VDD VDD sg13_lv_pmos w=0.5u l=2u
* once the assist fires, a 2 uA PB copy recharges ARMB and ends it within some tens of ns. the
* NMOS switches hold VS down with the full bound current for as long as the assist is armed,
* which cost about 2 uA at 600 mV and tt with the arming timer alone. FIRE stays low while events
* hold QUIET, so the arming levels do not depend on it
xarmstop ARMS PB VDD VDD sg13_lv_pmos w=20u l=2u ng=10
xarmstopsw ARMB FIREB ARMS VDD sg13_lv_pmos w=1u l=0.13u

* assist sink, on only when armed and fired
* the switches are NMOS, so neither depends on a gate at VDD while VS rises above VDD under a
* large carrier. they sit above the bound device, whose source stays on VSS: below it, its
* source rose some 0.35 V while the assist was off, and its gate capacitance threw NB down when
* the assist fired. the arm switch is on top, so the fire switch sees at most VDD less a
* threshold while the carrier lifts VS
xarm VS ARM ASSIST1 VSS sg13_lv_nmos w=4u l=0.13u
xfire ASSIST1 FIRE ASSIST2 VSS sg13_lv_nmos w=4u l=0.13u
* one wide finger, 20 uA at tt (operating point), PTAT like the sinks
xbound ASSIST2 NB VSS VSS sg13_lv_nmos w=40u l=2u

* off state
* while EN is low the sinks are off, so both detector nodes and the timers are pulled to VDD.
* equal devices on VS and VR keep the two nodes' loads alike
xoffvs VS EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xoffvr VR EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xoffquiet QUIET EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xoffarm ARMB EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* both assist nodes go to VSS, where they rest while EN is high. Held at VDD, the wide bound
* device leaked about 0.9 uA at fast with its full drain voltage
xoffenbp ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xoffenbn ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xoffassist1 ASSIST1 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xoffassist2 ASSIST2 ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xofflimit LIMIT ENB VSS VSS sg13_lv_nmos w=0.3u l=0.5u

.ends ferdet_release
