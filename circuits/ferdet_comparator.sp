.subckt ferdet_comparator VDD VSS EN INP INN NB PB OUT

* input filters
* equal rhigh in front of each input; with the input pair's gate capacitance they take the
* carrier sawtooth down before the pair, so the first stage needs no averaging capacitor
xfilterp INP INPF VSS rhigh w=0.5u l=8u
xfiltern INN INNF VSS rhigh w=0.5u l=8u

* input pair
* 10 um2 each keeps the offset sigma near 1 mV; 250 nA/um holds them in weak inversion
xinp X INPF TAIL VSS sg13_lv_nmos w=5u l=2u
xinn D INNF TAIL VSS sg13_lv_nmos w=5u l=2u

* mirror load, diode on the INN side
* l=2u for gain; wide, so the diode drops little and the input pair keeps its drain headroom
* with inputs some 0.2 V below VDD at 1.32 V and 70 C
xloadd D D VDD VDD sg13_lv_pmos w=4u l=2u
xloadx X D VDD VDD sg13_lv_pmos w=4u l=2u

* tail of ten 2 um fingers, the width of the detector's sinks, so that it copies NB in their
* ratio (2.5 uA at tt); a single 20 um finger has a lower threshold and carries 7.4 uA
xtail TAIL NB VSS VSS sg13_lv_nmos w=20u l=2u ng=10

* falling-side hysteresis
* while OUT is high a fifth of the tail is added to X, so VS must fall some 20 mV below VR
* before OUT falls; the rising trip, and with it the threshold, is left alone
* the switch and the output inverter are 0.5 um long. they close a regenerative loop through
* COMP, and at 0.13 um a time step across COMP's edge let Newton throw COMP past the rails
xhysteresis X OUT HYST VSS sg13_lv_nmos w=0.5u l=0.5u
xhysteresiss HYST NB VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* second stage, PMOS common source with a sink of eight fingers (about 2 uA), which pulls Y
* down quickly against its wiring when COMP falls
* at the load diode's current density, so Y sits near mid-rail at balance; short, so that X
* carries little gate capacitance
xsecond Y X VDD VDD sg13_lv_pmos w=2u l=0.5u
xsink Y NB VSS VSS sg13_lv_nmos w=16u l=2u ng=8

* output buffer
* the first inverter long to limit crowbar current on the slow Y edge
xbuf1p YB Y VDD VDD sg13_lv_pmos w=0.3u l=1u
xbuf1n YB Y VSS VSS sg13_lv_nmos w=0.3u l=1u
xbuf2p OUT YB VDD VDD sg13_lv_pmos w=1u l=0.5u
xbuf2n OUT YB VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* off state
* with NB at VSS nothing else sets Y, so EN low pulls it to VDD and OUT rests high
* narrow and 0.5 um long, so that with EN high it leaks under 0.1 nA onto Y at fast
xoffy Y EN VDD VDD sg13_lv_pmos w=0.3u l=0.5u

.ends ferdet_comparator
