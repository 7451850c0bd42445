ferdet release
.param carrier_mv=600
.param tcut=2.5u
.param trim0=1 trim1=0

vsupply vdd 0 {vdd}
venable en 0 {vdd}
* trim code, each pin through 1k to the supply node or to ground
etrim0 trim0_rail 0 vdd 0 {trim0}
rtrim0 trim0_rail trim0 1k
etrim1 trim1_rail 0 vdd 0 {trim1}
rtrim1 trim1_rail trim1 1k
* the bias cell's own supply current
vbias vdd vdd_bias 0
xbias vdd_bias 0 en trim0 trim1 nb pb ferdet_bias

* two detector and comparator pairs from 200 ohm sources, on from 1 us. the first carrier is
* cut at an upward zero crossing, a quarter period after the last trough, the second right after
* a crest
vrfdc rfdc 0 {vdd}
benvzero envzero 0 v = {carrier_mv*1e-3}*(time > 1u)*(time < tcut)
bcarzero rfszero rfdc v = v(envzero)*sin(2*3.14159265*40e6*time)
rrfzero rfszero rfzero 200
benvcrest envcrest 0 v = {carrier_mv*1e-3}*(time > 1u)*(time < tcut + 6.5n)
bcarcrest rfscrest rfdc v = v(envcrest)*sin(2*3.14159265*40e6*time)
rrfcrest rfscrest rfcrest 200

xdetzero vdd 0 rfzero nb vszero vrzero ferdet_detector
xrelzero vdd 0 en rfzero nb pb vszero vrzero ferdet_release
xcmpzero vdd 0 en vszero vrzero nb pb compzero ferdet_comparator
xloadzero ldzero compzero vdd 0 sg13g2_inv_1
xdetcrest vdd 0 rfcrest nb vscrest vrcrest ferdet_detector
xrelcrest vdd 0 en rfcrest nb pb vscrest vrcrest ferdet_release
xcmpcrest vdd 0 en vscrest vrcrest nb pb compcrest ferdet_comparator
xloadcrest ldcrest compcrest vdd 0 sg13g2_inv_1

.save v(vdd) v(compzero) v(compcrest) v(vszero) v(vrzero) v(vscrest) v(vrcrest) v(rfzero)
.save v(xdetzero.well) i(vrfdc) i(vbias)
.save @n.xrelzero.xbound.nsg13_lv_nmos[ids] @n.xrelcrest.xbound.nsg13_lv_nmos[ids]
.save @n.xrelzero.xclamp.nsg13_lv_pmos[ids]

* the release counts only for a receiver that saw the carrier: COMP must stay high over the
* last 200 ns of it, or no release figure is printed and the row fails
.control
tran 0.5n 2.75u
let half = v(vdd)[0]/2
let tcut = 2.5e-6
let tcrest = 2.5065e-6

meas tran comp_on_zero_v min v(compzero) from=2.3u to=2.5u
meas tran comp_on_crest_v min v(compcrest) from=2.3065u to=2.5065u
meas tran fall_zero_s when v(compzero)=$&half fall=last from=2.4u
meas tran fall_crest_s when v(compcrest)=$&half fall=last from=2.4u
meas tran cross_zero_s when v(vszero)=v(vrzero) fall=last from=2.4u
meas tran cross_crest_s when v(vscrest)=v(vrcrest) fall=last from=2.4u

let steady = (comp_on_zero_v gt half) and (comp_on_crest_v gt half)
if steady
  let release_zero_ns = (fall_zero_s - tcut)*1e9
  let release_crest_ns = (fall_crest_s - tcrest)*1e9
  let release_ns = release_zero_ns
  if release_crest_ns gt release_ns
    let release_ns = release_crest_ns
  end
  let detector_zero_ns = (cross_zero_s - tcut)*1e9
  let detector_crest_ns = (cross_crest_s - tcrest)*1e9
  let comparator_zero_ns = release_zero_ns - detector_zero_ns
  let comparator_crest_ns = release_crest_ns - detector_crest_ns
  print release_ns release_zero_ns release_crest_ns
  print detector_zero_ns detector_crest_ns comparator_zero_ns comparator_crest_ns
else
  echo "release: COMP was not steady high over the last 200 ns of carrier, so no release is timed"
end

* rest offset, the level that VS settles to under the carrier, and the currents that the carrier
* draws from RF: the whole rise of one detector and release block, and the clamp's own share
meas tran vs_rest avg v(vszero) from=0.7u to=0.95u
meas tran vr_rest avg v(vrzero) from=0.7u to=0.95u
let offset_mv = (vr_rest - vs_rest)*1e3
meas tran vs_on avg v(vszero) from=2.1u to=2.45u
meas tran vr_on avg v(vrzero) from=2.1u to=2.45u
let clamp_mv = (vs_on - vr_on)*1e3
meas tran irf_on avg i(vrfdc) from=2.1u to=2.45u
meas tran irf_off avg i(vrfdc) from=0.7u to=0.95u
let tank_ua = -irf_on*1e6/2
let rf_rise_ua = (irf_off - irf_on)*1e6/2
meas tran clamp_a avg @n.xrelzero.xclamp.nsg13_lv_pmos[ids] from=2.1u to=2.45u
let clamp_ua = abs(clamp_a)*1e6
print offset_mv clamp_mv tank_ua rf_rise_ua clamp_ua

* the assist's sink while the carrier is on, against its pull-down once it fires after the cut
meas tran assist_zero_on_a avg @n.xrelzero.xbound.nsg13_lv_nmos[ids] from=2.1u to=2.45u
meas tran assist_crest_on_a avg @n.xrelcrest.xbound.nsg13_lv_nmos[ids] from=2.1u to=2.45u
meas tran assist_zero_peak_a max @n.xrelzero.xbound.nsg13_lv_nmos[ids] from=2.1u to=2.45u
meas tran assist_pull_a max @n.xrelzero.xbound.nsg13_lv_nmos[ids] from=2.5u to=2.6u
let assist_carrier_na = abs(assist_zero_on_a)*1e9
if abs(assist_crest_on_a)*1e9 gt assist_carrier_na
  let assist_carrier_na = abs(assist_crest_on_a)*1e9
end
let assist_carrier_peak_na = abs(assist_zero_peak_a)*1e9
let assist_pull_ua = abs(assist_pull_a)*1e6
let assist_carrier_pct = 100*assist_carrier_na*1e-3/assist_pull_ua
print assist_carrier_na assist_carrier_peak_na assist_pull_ua assist_carrier_pct

* supply current of the bias cell at rest, its two core branches and a few nA of start-up
meas tran bias_supply_a avg i(vbias) from=0.7u to=0.95u
let bias_supply_na = bias_supply_a*1e9
print bias_supply_na

* forward bias of the signal diode's junctions to its switched well
let source_forward = v(rfzero) - v(xdetzero.well)
let drain_forward = v(vszero) - v(xdetzero.well)
meas tran source_forward_v max source_forward from=1.5u to=2.45u
meas tran drain_forward_v max drain_forward from=1.5u to=2.45u
let junction_forward_mv = source_forward_v*1e3
if drain_forward_v gt source_forward_v
  let junction_forward_mv = drain_forward_v*1e3
end
print junction_forward_mv
.endc
.end
