ferdet model, detector pair and comparator under supply ripple without carrier
* the reader and tank model of the whole-circuit testbenches, with the carrier off and 20 MHz
* square ripple from 1 us

.param carrier_mv=0 ripple_mvpp=@ripple_mvpp@ ripple_start=1u supply_initial={vdd} supply_ramp=1n
.include @channel@
venvelope env 0 0

venable en 0 {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias
xdet vdd 0 rf nb vs vr ferdet_detector
xrel vdd 0 en rf nb pb vs vr ferdet_release
xcmp vdd 0 en vs vr nb pb comp ferdet_comparator
xhold vdd 0 comp nb pb hold ferdet_hold
xload holdload hold vdd 0 sg13g2_inv_1

.save v(vs) v(vr) v(comp)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 1.6u
linearize v(vs) v(vr) v(comp)
wrdata ripple.txt v(vs) v(vr) v(comp)
.endc
.end
