.subckt ferdet_bias VDD VSS EN TRIM0 TRIM1 NB PB

* beta multiplier core
* w=2u carries 200 nA, so its gate is NB by the bias convention
xdiode_n NB NB VSS VSS sg13_lv_nmos w=2u l=2u
* eight units of the diode set K=8 (ln K about 2.1)
xdegen_n degen_drain NB source VSS sg13_lv_nmos w=16u l=2u ng=8
* w=2u at 200 nA makes its gate PB by the bias convention
xdiode_p PB PB VDD VDD sg13_lv_pmos w=2u l=2u
* matches the p diode for a 1:1 return to the n diode
xmirror_p NB PB VDD VDD sg13_lv_pmos w=2u l=2u

* degeneration string
* twelve equal units give 200 nA at code 01. TRIM0 shorts two units and TRIM1
* four, so codes 00 to 11 run 14, 12, 10 and 8 units (0.86 to 1.5 of nominal).
* unit 1 of 8 fixed, 0.5u wide for area
xfixed1 source fixed1 VSS rhigh w=0.5u l=9.7u
* unit 2 of 8 fixed
xfixed2 fixed1 fixed2 VSS rhigh w=0.5u l=9.7u
* unit 3 of 8 fixed
xfixed3 fixed2 fixed3 VSS rhigh w=0.5u l=9.7u
* unit 4 of 8 fixed
xfixed4 fixed3 fixed4 VSS rhigh w=0.5u l=9.7u
* unit 5 of 8 fixed
xfixed5 fixed4 fixed5 VSS rhigh w=0.5u l=9.7u
* unit 6 of 8 fixed
xfixed6 fixed5 fixed6 VSS rhigh w=0.5u l=9.7u
* unit 7 of 8 fixed
xfixed7 fixed6 fixed7 VSS rhigh w=0.5u l=9.7u
* unit 8 of 8 fixed
xfixed8 fixed7 tap1 VSS rhigh w=0.5u l=9.7u
* unit 1 of 4 under TRIM1
xtrim1_1 tap1 tap1_1 VSS rhigh w=0.5u l=9.7u
* unit 2 of 4 under TRIM1
xtrim1_2 tap1_1 tap1_2 VSS rhigh w=0.5u l=9.7u
* unit 3 of 4 under TRIM1
xtrim1_3 tap1_2 tap1_3 VSS rhigh w=0.5u l=9.7u
* unit 4 of 4 under TRIM1
xtrim1_4 tap1_3 tap0 VSS rhigh w=0.5u l=9.7u
* unit 1 of 2 under TRIM0
xtrim0_1 tap0 tap0_1 VSS rhigh w=0.5u l=9.7u
* unit 2 of 2 under TRIM0
xtrim0_2 tap0_1 VSS VSS rhigh w=0.5u l=9.7u

* trim switches
* the switches sit at the VSS end, where they see under 80 mV and need no
* level shift. l=0.5u keeps their off leakage far below the bias current.
* a few kohm on against 124 kohm of segment
xswitch1 tap1 TRIM1 tap0 VSS sg13_lv_nmos w=1u l=0.5u
* a few kohm on against 62 kohm of segment
xswitch0 tap0 TRIM0 VSS VSS sg13_lv_nmos w=1u l=0.5u

* enable
* the degeneration device leaks about 0.25 nA/um at zero gate drive (far more
* when hot), so its drain is cut from the clamped PB while EN is low.
* pmos leaks far less than nmos when off, w=2u drops a few mV on
xenable_cut PB enable_b degen_drain VDD sg13_lv_pmos w=2u l=0.5u
* static inverter, narrow against off leakage
xenable_p enable_b EN VDD VDD sg13_lv_pmos w=0.15u l=1u
* static inverter, one long device, so no stacked node floats while EN is low
xenable_n enable_b EN VSS VSS sg13_lv_nmos w=0.15u l=2u
* carries no current, small gate area against gate leakage while EN is low
xclamp_n NB enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* carries no current, l=0.5u keeps its off leakage into PB in the pA range
xclamp_p PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u
* holds the cut drain at VSS while EN is low, where the degeneration device sees no drain bias
xclamp_degen degen_drain enable_b VSS VSS sg13_lv_nmos w=0.15u l=0.5u

* start-up
* a threshold stack enabled by EN carries a few nA in every state, and its copy pulls the sense
* node low. while the core is off, sense low turns on the injector, a long PMOS into NB. once
* the core runs, the PB copy lifts sense to VDD and turns the injector off.
* five thresholds in series hold the stack to 7 nA at tt (0.23 nA at slow, 45 nA at fast)
xstart_top VDD EN start_mid1 VSS sg13_lv_nmos w=0.15u l=10u
* threshold stack
xstart_mid1 start_mid1 start_mid1 start_mid2 VSS sg13_lv_nmos w=0.15u l=10u
* threshold stack
xstart_mid2 start_mid2 start_mid2 start_mid3 VSS sg13_lv_nmos w=0.15u l=10u
* threshold stack
xstart_mid3 start_mid3 start_mid3 start_ref VSS sg13_lv_nmos w=0.15u l=10u
* threshold stack, reference of the pull-down
xstart_ref start_ref start_ref VSS VSS sg13_lv_nmos w=0.15u l=10u
* twice the stack's length, 5 nA at tt and 27 nA at fast, far below the PB copy once the core runs
xsense_down sense start_ref VSS VSS sg13_lv_nmos w=0.15u l=20u
* matches the p diode, so it carries the core's branch current
xsense_up sense PB VDD VDD sg13_lv_pmos w=2u l=2u
* holds sense at VSS while EN is low
xsense_reset sense enable_b VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* 6 fF against the gate and junctions that couple sense to VDD, so sense stays low on a fast ramp
xsense_cap sense VSS cap_cmim w=2u l=2u
* switch only, a small gate keeps sense light
xinject_switch inject sense VDD VDD sg13_lv_pmos w=0.15u l=0.5u
* 190 nA at tt (130 nA at slow, 240 nA at fast). a shorter device starts the core sooner and
* lifts NB further above its final level before the PB copy turns the injector off
xinject_limit NB enable_b inject VDD sg13_lv_pmos w=0.15u l=30u

* wire loads
* local routing of the core
xwire_nb NB VSS cparasitic c=5f
* local routing of the core
xwire_pb PB VSS cparasitic c=5f
* long route along the resistor string
xwire_source source VSS cparasitic c=10f
* short route through the start-up
xwire_sense sense VSS cparasitic c=2f

.ends ferdet_bias
