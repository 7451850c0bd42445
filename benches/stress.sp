ferdet stress
.param carrier_mv=600
.param tcut=2.5u

* supplies and bias, EN high and trim code 01 as in the release testbench
vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim0 trim0 vdd 1k
rtrim1 trim1 0 1k
xbias vdd 0 en trim0 trim1 nb pb ferdet_bias

* RF from a 200 ohm source around VDD, the carrier on from 1 us for 1.5 us, long enough for VS,
* BIAS, TROUGH and the well to settle, and cut at an upward zero crossing
vrfdc rfdc 0 {vdd}
benv env 0 v = {carrier_mv*1e-3}*(time > 1u)*(time < tcut)
bcarrier rfsource rfdc v = v(env)*sin(2*3.14159265*40e6*time)
rrf rfsource rf 200

* tools/stress.py reads the connections of xdet and xrel from these two lines
xdet vdd 0 rf nb vs vr ferdet_detector
xrel vdd 0 en rf nb pb vs vr ferdet_release
xcmp vdd 0 en vs vr nb pb comp ferdet_comparator
xload load comp vdd 0 sg13g2_inv_1

* every node, because the post finds the devices and their nets in the netlists
.save all nointernals
.control
set wr_vecnames
set wr_singlescale
* 0.5 ns steps, 50 points a carrier period, so a crest is caught within 0.2 %
tran 0.5n 2.75u 0.95u 0.5n
wrdata stress.txt all
let carrier = v(rf) - v(vdd)
meas tran carrier_peak_v max carrier from=2u to=2.5u
let carrier_peak_mv = carrier_peak_v*1000
print carrier_peak_mv
.endc
.end
