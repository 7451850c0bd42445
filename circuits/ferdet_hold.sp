.subckt ferdet_hold VDD VSS IN NB PB OUT

* Each edge of IN has its own timer, and both timers ramp up from VSS through equal
* R and C to the same inverter threshold. The two edge delays then match, to the one
* gate that the falling edge adds in the latch, whatever that threshold is, and the
* hold time stays an R*C product ratioed to VDD.
* NB and PB are left open because nothing here draws a bias current.

* input inverter
* it only drives the rise timer switches. 0.5 um long, because at 0.13 um a time step across
* COMP's edge let Newton throw in_bar hundreds of volts past the rails
XMNIN in_bar IN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
* twice the nmos width for a balanced edge
XMPIN in_bar IN VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1

* rise timer, runs while IN is high
* switch resistance far below the timing resistor. the four timer switches load COMP or in_bar,
* so they are 0.5 um long like the input inverter
XMPRS charge_rise in_bar VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
* 312 squares for about 70 ns at tt with C_HOLD, the speed-up inverter and the schmitt trigger,
* so that the slow corner stays under 100 ns and the fast corner over 48 ns
XRRS charge_rise ramp_rise VSS rhigh w=0.5u l=156u
* 9 um square sets C_HOLD near 120 fF against the gate load
XCRS ramp_rise VSS cap_cmim w=9u l=9u
* resets C_HOLD within a few ns so a short opposite pulse restarts the timer
XMNRS ramp_rise in_bar VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* fall timer, runs while IN is low
* same switch as the rise timer
XMPFS charge_fall IN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
* same resistor as the rise timer
XRFS charge_fall ramp_fall VSS rhigh w=0.5u l=156u
* same capacitor as the rise timer
XCFS ramp_fall VSS cap_cmim w=9u l=9u
* same reset as the rise timer
XMNFS ramp_fall IN VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* speed-up inverters
* l=2u limits the crowbar current on the slow ramp
XMNRU sharp_rise ramp_rise VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
* 4:1 width puts the threshold near 0.46 VDD over corners
XMPRU sharp_rise ramp_rise VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1
* matched to the rise speed-up nmos
XMNFU sharp_fall ramp_fall VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
* matched to the rise speed-up pmos
XMPFU sharp_fall ramp_fall VDD VDD sg13_lv_pmos w=1.2u l=2u ng=1


* rise schmitt trigger
* Every device of the schmitt triggers and the latch is 1 um long, so that a flip
* lasts a few ns (4.3 ns on set at fast, against 0.39 ns at minimum length). The
* faster flip fitted inside one 1 ns time step, and ngspice's Newton iteration
* diverged across it (doc/failures/schmitt-flip-divergence.rst).
* narrow, the input edge is already sharp
XMNRT1 tail_n_rise sharp_rise VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* same as the lower nmos
XMNRT2 set sharp_rise tail_n_rise VSS sg13_lv_nmos w=0.3u l=1u ng=1
* feedback device, half the stack strength for moderate hysteresis
XMNRT3 VDD set tail_n_rise VSS sg13_lv_nmos w=0.3u l=1u ng=1
* twice the nmos width for a balanced edge
XMPRT1 tail_p_rise sharp_rise VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1
* same as the upper pmos
XMPRT2 set sharp_rise tail_p_rise VDD sg13_lv_pmos w=0.6u l=1u ng=1
* feedback device, half the stack strength for moderate hysteresis
XMPRT3 VSS set tail_p_rise VDD sg13_lv_pmos w=0.6u l=1u ng=1

* fall schmitt trigger
* matched to the rise schmitt trigger
XMNFT1 tail_n_fall sharp_fall VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* matched to the rise schmitt trigger
XMNFT2 reset sharp_fall tail_n_fall VSS sg13_lv_nmos w=0.3u l=1u ng=1
* matched to the rise schmitt trigger
XMNFT3 VDD reset tail_n_fall VSS sg13_lv_nmos w=0.3u l=1u ng=1
* matched to the rise schmitt trigger
XMPFT1 tail_p_fall sharp_fall VDD VDD sg13_lv_pmos w=0.6u l=1u ng=1
* matched to the rise schmitt trigger
XMPFT2 reset sharp_fall tail_p_fall VDD sg13_lv_pmos w=0.6u l=1u ng=1
* matched to the rise schmitt trigger
XMPFT3 VSS reset tail_p_fall VDD sg13_lv_pmos w=0.6u l=1u ng=1

* set-reset latch of two nor gates
* narrow nmos, the latch only drives its twin and the output inverter
XMNQ1 q reset VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* same as the other pull-down
XMNQ2 q q_bar VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* series pull-up, four times the nmos width
XMPQ1 stack_q reset VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1
* same as the other series pmos
XMPQ2 q q_bar stack_q VDD sg13_lv_pmos w=1.2u l=1u ng=1
* matched to the q gate
XMNQB1 q_bar set VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* matched to the q gate
XMNQB2 q_bar q VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
* matched to the q gate
XMPQB1 stack_q_bar set VDD VDD sg13_lv_pmos w=1.2u l=1u ng=1
* matched to the q gate
XMPQB2 q_bar q stack_q_bar VDD sg13_lv_pmos w=1.2u l=1u ng=1

* output inverter
* drives the demodulator edge logic with edges of well under 1 ns
XMNOUT OUT q_bar VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* twice the nmos width for a balanced edge
XMPOUT OUT q_bar VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
* same load on q as the output inverter puts on q_bar
XMNDUM dummy_out q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* same load on q as the output inverter puts on q_bar
XMPDUM dummy_out q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* wire loads
* ramp nodes run across the capacitor and resistor
XCWRS ramp_rise VSS cparasitic c=3f
* same route as the rise ramp
XCWFS ramp_fall VSS cparasitic c=3f
* schmitt outputs into the latch
XCWSET set VSS cparasitic c=1f
* same route as set
XCWRST reset VSS cparasitic c=1f
* latch cross-coupling
XCWQ q VSS cparasitic c=1f
* same route as q
XCWQB q_bar VSS cparasitic c=1f
* output pin
XCWOUT OUT VSS cparasitic c=2f
* Schmitt trigger inner nodes
XCWSHR sharp_rise VSS cparasitic c=2f
XCWSHF sharp_fall VSS cparasitic c=2f
XCWTNR tail_n_rise VSS cparasitic c=1f
XCWTPR tail_p_rise VSS cparasitic c=1f
XCWTNF tail_n_fall VSS cparasitic c=1f
XCWTPF tail_p_fall VSS cparasitic c=1f

.ends ferdet_hold
