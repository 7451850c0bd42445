.subckt ferdet_comparator VDD VSS INP INN NB PB OUT

* input pair
* 10 um2 each keeps the offset sigma near 1 mV; 100 nA/um holds them in weak inversion for gm/ID near 28
xinp X INP TAIL VSS sg13_lv_nmos w=5u l=2u
xinn D INN TAIL VSS sg13_lv_nmos w=5u l=2u

* mirror load, diode on the INN side
* l=2u for gain
xloadd D D VDD VDD sg13_lv_pmos w=2u l=2u
xloadx X D VDD VDD sg13_lv_pmos w=2u l=2u

* averaging capacitor at X
* VS carries a sawtooth of about k*n*U_T at 40 MHz; 300 fF puts the first stage's gain at
* the carrier below 0.3 at every corner, so the output does not toggle with the carrier
xaverage VDD X cap_cmim w=14u l=14u

* 1 uA tail from NB
xtail TAIL NB VSS VSS sg13_lv_nmos w=10u l=2u

* second stage, PMOS common source with a 1 uA sink
* same current density as the load diode, so Y sits near mid-rail at balance
xsecond Y X VDD VDD sg13_lv_pmos w=4u l=2u
xsink Y NB VSS VSS sg13_lv_nmos w=10u l=2u

* output buffer
* minimum inverters, the first long to limit crowbar current on the slow Y edge
xbuf1p YB Y VDD VDD sg13_lv_pmos w=0.3u l=1u
xbuf1n YB Y VSS VSS sg13_lv_nmos w=0.3u l=1u
xbuf2p OUT YB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbuf2n OUT YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends ferdet_comparator
