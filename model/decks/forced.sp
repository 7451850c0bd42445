ferdet model, detector and comparator with VS and VR forced
* the bench fills in the fields marked with at signs from the rest deck of the same corner

vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias
xdet vdd 0 rf nb vs vr ferdet_detector
xrel vdd 0 en rf nb pb vs vr ferdet_release
xcmp vdd 0 en vs vr nb pb comp ferdet_comparator
xhold vdd 0 comp nb pb env ferdet_hold
xload envload env vdd 0 sg13g2_inv_1

vrfdc rfsource 0 {vdd}
rrf rfsource rf 200
vforce vs 0 @vs_rest@
vforcer vr 0 @vr_rest@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* signal diode less the VS load, against the RF source, with VS held where it sits at the trip
alter vforce dc = @vr_rest@
dc vrfdc @rf_low@ @rf_high@ 1m
wrdata diode.txt i(vforce)

* VS load alone, the diode held off by RF well below VS
alter vrfdc dc = @rf_off@
dc vforce @vs_low@ @vs_high@ 1m
wrdata load.txt i(vforce)

* comparator trips, VS swept up and then down about VR. each sweep starts outside the
* hysteresis, where COMP has one state only
alter vrfdc dc = @vdd@
dc vforce @trip_low@ @trip_high@ 0.05m
wrdata rising.txt v(comp) v(xcmp.x) v(xcmp.y)
dc vforce @fall_high@ @fall_low@ -0.1m
wrdata falling.txt v(comp)
.endc
.end
