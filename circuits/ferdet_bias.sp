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
* static inverter, narrow stacked pair against off leakage
xenable_n1 enable_b EN enable_stack VSS sg13_lv_nmos w=0.15u l=1u
* static inverter, narrow stacked pair against off leakage
xenable_n2 enable_stack EN VSS VSS sg13_lv_nmos w=0.15u l=1u
* carries no current, small gate area against gate leakage while EN is low
xclamp_n NB enable_b VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* carries no current, l=0.5u keeps its off leakage into PB in the pA range
xclamp_p PB EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u

* start-up
* the kick node is preset high while EN is low and follows VDD through the
* capacitor on a supply ramp. the kick device then pulls current out of PB until
* NB turns on the release device, so no current is left once the bias runs.
* preset only, short for a fast reset of the kick node
xpreset kick EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* 150 fF against a few fF of gate and junction, so the kick node follows a fast ramp
xcouple VDD kick cap_cmim w=10u l=10u
* sinks 25 nA running, 100 times the ramp coupling current
xrelease kick NB release_tail VSS sg13_lv_nmos w=0.5u l=4u
* stacks the release device while EN is low against leakage from the preset node
xrelease_enable release_tail EN VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* the kick device drains PB through the enable cut, so EN low also opens its path.
* thin gate oxide leaks nA per um2 when hot and the kick node sits at VDD while EN
* is low, so its gate is kept small.
* uA at full gate drive for a quick kick, 0.3 um2 of gate
xkick degen_drain kick VSS VSS sg13_lv_nmos w=0.3u l=1u

* wire loads
* local routing of the core
xwire_nb NB VSS cparasitic c=5f
* local routing of the core
xwire_pb PB VSS cparasitic c=5f
* long route along the resistor string
xwire_source source VSS cparasitic c=10f
* short route to the kick device
xwire_kick kick VSS cparasitic c=2f

.ends ferdet_bias
