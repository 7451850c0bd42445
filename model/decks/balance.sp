ferdet model, comparator just below its rising trip
* VS and VR forced where Y sits low, with COMP held low so that the hysteresis stays off and the
* comparator has one state; its first two stages are then linear. The bench fills in the fields
* marked with at signs

vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias
xdet vdd 0 rf nb vs vr ferdet_detector
xrel vdd 0 en rf nb pb vs vr ferdet_release
xcmp vdd 0 en vs vr nb pb comp ferdet_comparator
vcomp comp 0 0
xhold vdd 0 comp nb pb env ferdet_hold
xload envload env vdd 0 sg13g2_inv_1

vrfdc rfsource 0 {vdd}
rrf rfsource rf 200
vforce vs 0 dc @vs_balance@ ac 1
vforcer vr 0 @vr_rest@

* a second hold timer, driven by a kit inverter as COMP would drive it, times its delay. Its
* input is high and then low for longer than the hold time, so that its state is known
vstep stepin 0 pwl(0 0 20n 0 21n {vdd} 220n {vdd} 221n 0)
xstep holdin stepin vdd 0 sg13g2_inv_1
xholdtimed vdd 0 holdin nb pb holdout ferdet_hold
xholdload holdoutload holdout vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xcmp.y)
ac dec 20 100k 3g
wrdata gain.txt v(xcmp.y)
noise v(xcmp.y) vforce dec 20 1k 10g
setplot previous
wrdata comparator_noise.txt inoise_spectrum

tran 0.2n 450n
meas tran step_rise when v(holdin)=@half@ rise=1 td=200n
meas tran hold_rise when v(holdout)=@half@ rise=1 td=200n
let hold_delay = hold_rise - step_rise
print hold_delay
.endc
.end
