ferdet bias start-up after supply ramps, enable and a DC supply
.include ../circuits/ferdet_bias.sp

* every case is its own bias with its own supply and loads. a reference copy powered at t=0
* gives each case its final currents, because a measure cannot set the level of a later one.
* the short cases and the carrier run in one transient, the 1 ms ramp in a second one with a
* larger step and no carrier
.param ramp_start=2u
.param enable_fall=4u
.param enable_rise=16u
.param long_ramp=1m
.param t95_short={ramp_start + 0.95u}
.param t95_long={0.95 * long_ramp}
.param carrier_end=10u

.subckt bias_case supply enable nb pb
* trim code 01
vidd supply vdd_bias 0
xbias vdd_bias 0 enable supply 0 nb pb ferdet_bias

* gate load of the blocks
xload_nb nb 0 cparasitic c=300f
xload_pb pb supply cparasitic c=300f

* mirror copies into block-like diode loads
xcopy_n drain_n nb source_n 0 sg13_lv_nmos w=1u l=2u
vcopy_n source_n 0 0
xdiode_p drain_n drain_n supply supply sg13_lv_pmos w=1u l=2u
vcopy_p supply source_p 0
xcopy_p drain_p pb source_p supply sg13_lv_pmos w=1u l=2u
xdiode_n drain_p drain_p 0 0 sg13_lv_nmos w=1u l=2u
.ends bias_case

* reference
vsup_ref sup_ref 0 pwl(0 0 1u {vdd})
rsup_ref sup_ref vdd_ref 10
xref vdd_ref vdd_ref nb_ref pb_ref bias_case

* dc supply from t=0, so the operating point alone must start the bias. Newton starts from the
* zero state, which must not be a solution
vsup_dc sup_dc 0 {vdd}
rsup_dc sup_dc vdd_dc 10
xdc vdd_dc vdd_dc nb_dc pb_dc bias_case
.nodeset v(nb_dc)=0 v(pb_dc)={vdd}

* 1 us supply ramp
vsup_short sup_short 0 pwl(0 0 {ramp_start} 0 {ramp_start + 1u} {vdd})
rsup_short sup_short vdd_short 10
xshort vdd_short vdd_short nb_short pb_short bias_case

* 1 ms supply ramp
vsup_long sup_long 0 pwl(0 0 {long_ramp} {vdd})
rsup_long sup_long vdd_long 10
xlong vdd_long vdd_long nb_long pb_long bias_case

* 1 us supply ramp with a 600 mV carrier on the tank from the start until carrier_end. The
* carrier moves the bias currents a little through the detector's gate capacitances, so this case
* is held to a reference copy that carries the same carrier from t=0, and judged before
* carrier_end
vsup_car sup_car 0 pwl(0 0 {ramp_start} 0 {ramp_start + 1u} {vdd})
rsup_car sup_car vdd_car 10
bcarrier rfsource_car vdd_car v = 0.6*(time < carrier_end)*sin(2*3.14159265*40e6*time)
rrf_car rfsource_car rf_car 200
xcar vdd_car vdd_car nb_car pb_car bias_case
xdet_car vdd_car 0 rf_car nb_car vs_car vr_car ferdet_detector
xrel_car vdd_car 0 vdd_car rf_car nb_car pb_car vs_car vr_car ferdet_release

* its reference, powered at t=0 with the same carrier
vsup_refcar sup_refcar 0 pwl(0 0 1u {vdd})
rsup_refcar sup_refcar vdd_refcar 10
bcarrier_ref rfsource_refcar vdd_refcar v = 0.6*(time < carrier_end)*sin(2*3.14159265*40e6*time)
rrf_refcar rfsource_refcar rf_refcar 200
xrefcar vdd_refcar vdd_refcar nb_refcar pb_refcar bias_case
xdet_refcar vdd_refcar 0 rf_refcar nb_refcar vs_refcar vr_refcar ferdet_detector
xrel_refcar vdd_refcar 0 vdd_refcar rf_refcar nb_refcar pb_refcar vs_refcar vr_refcar ferdet_release

* enable toggled at steady supply
vsup_en sup_en 0 pwl(0 0 1u {vdd})
rsup_en sup_en vdd_en 10
ven en_drive 0 pwl(0 {vdd} {enable_fall} {vdd} {enable_fall + 1n} 0 {enable_rise} 0 {enable_rise + 1n} {vdd})
ren en_drive en 1k
xen vdd_en en nb_en pb_en bias_case

* deviation from the reference
* each error is held at 1 before its start time, so a case counts as settled only from there
.func ratio_error(case, ref) {abs(case / max(ref, 1p) - 1)}
berr_short err_short 0 v = time < t95_short ? 1 : max(ratio_error(i(v.xshort.vcopy_n), i(v.xref.vcopy_n)), ratio_error(i(v.xshort.vcopy_p), i(v.xref.vcopy_p)))
berr_long err_long 0 v = time < t95_long ? 1 : max(ratio_error(i(v.xlong.vcopy_n), i(v.xref.vcopy_n)), ratio_error(i(v.xlong.vcopy_p), i(v.xref.vcopy_p)))
berr_car err_car 0 v = time < t95_short ? 1 : max(ratio_error(i(v.xcar.vcopy_n), i(v.xrefcar.vcopy_n)), ratio_error(i(v.xcar.vcopy_p), i(v.xrefcar.vcopy_p)))
berr_en err_en 0 v = time < enable_rise ? 1 : max(ratio_error(i(v.xen.vcopy_n), i(v.xref.vcopy_n)), ratio_error(i(v.xen.vcopy_p), i(v.xref.vcopy_p)))

.save v(err_short) v(err_long) v(err_car) v(err_en) v(nb_en) v(nb_short) v(nb_long)
.save v(rf_car) v(vs_car) v(xdet_car.well)
.save i(v.xen.vidd) i(v.xref.vcopy_n) i(v.xref.vcopy_p) i(v.xrefcar.vcopy_n) i(v.xrefcar.vcopy_p)
.save i(v.xen.vcopy_n) i(v.xen.vcopy_p) i(v.xdc.vcopy_n) i(v.xdc.vcopy_p) i(v.xdc.vidd)
.save i(v.xshort.vcopy_n) i(v.xshort.vcopy_p) i(v.xlong.vcopy_n) i(v.xlong.vcopy_p)

* a dead case keeps its error above the band, so its settling time comes out as 1000 us and the
* row fails. every settling time is the last time point above the band after the case's start
.control
* times follow the .param lines. the constants are made before the first run, so both runs see them
let band = 0.05
let alive_floor_na = 20
let t95_short = 2.95e-6
let enable_rise = 16e-6
let carrier_judged = 9.5e-6

tran 10n 40u 0 0.1u

* final currents
meas tran iref_n avg i(v.xen.vcopy_n) from=35u to=40u
meas tran iref_p avg i(v.xen.vcopy_p) from=35u to=40u
meas tran idd_bias avg i(v.xen.vidd) from=35u to=40u
meas tran idd_off avg i(v.xen.vidd) from=10u to=15u
let iref_n_na = iref_n*1e9
let iref_p_na = iref_p*1e9
let idd_bias_ua = idd_bias*1e6
let idd_off_na = idd_off*1e9
let iref_low_na = iref_n_na
if iref_p_na < iref_n_na
  let iref_low_na = iref_p_na
end
print iref_n_na iref_p_na idd_bias_ua idd_off_na

* operating point of the dc case against the reference
meas tran ref_n avg i(v.xref.vcopy_n) from=35u to=40u
meas tran ref_p avg i(v.xref.vcopy_p) from=35u to=40u
let dc_n = i(v.xdc.vcopy_n)
let dc_p = i(v.xdc.vcopy_p)
let dc_error_n_pct = 100*abs(dc_n[0]/ref_n - 1)
let dc_error_p_pct = 100*abs(dc_p[0]/ref_p - 1)
let dc_error_pct = dc_error_n_pct
if dc_error_p_pct > dc_error_pct
  let dc_error_pct = dc_error_p_pct
end
let idd_dc_ua = i(v.xdc.vidd)[0]*1e6
let settle_dc_us = 0
if dc_error_pct > 100*band
  let settle_dc_us = 1000
end
print dc_error_pct idd_dc_ua

* settling after the 1 us ramp, after EN and with the carrier on the ramp
let above_short = time*(v(err_short) gt band)
let above_en = time*(v(err_en) gt band)
let above_car = time*(v(err_car) gt band)*(time lt carrier_judged)
meas tran err_end_short find v(err_short) at=40u
meas tran err_end_en find v(err_en) at=40u
meas tran err_end_car find v(err_car) at=9.5u
* a case inside the band from its start gets 0 rather than minus one time step
let settle_ramp1us_us = 1e6*(vecmax(above_short) - t95_short)
let settle_en_us = 1e6*(vecmax(above_en) - enable_rise)
let settle_carrier_us = 1e6*(vecmax(above_car) - t95_short)
if settle_ramp1us_us < 0
  let settle_ramp1us_us = 0
end
if settle_en_us < 0
  let settle_en_us = 0
end
if settle_carrier_us < 0
  let settle_carrier_us = 0
end
if iref_low_na < alive_floor_na or err_end_short > band
  let settle_ramp1us_us = 1000
end
if iref_low_na < alive_floor_na or err_end_en > band
  let settle_en_us = 1000
end
if iref_low_na < alive_floor_na or err_end_car > band
  let settle_carrier_us = 1000
end
print settle_ramp1us_us settle_en_us settle_carrier_us

* overshoot of NB over its final level, after EN and on the 1 us ramp
meas tran nb_peak_en max v(nb_en) from=16u to=40u
meas tran nb_final_en avg v(nb_en) from=35u to=40u
meas tran nb_peak_short max v(nb_short) from=2u to=40u
meas tran nb_final_short avg v(nb_short) from=35u to=40u
meas tran short_n avg i(v.xshort.vcopy_n) from=35u to=40u
let nb_peak_ratio = 1000
if iref_low_na > alive_floor_na
  let nb_peak_ratio = nb_peak_en/nb_final_en
end
let nb_peak_ramp_ratio = 1000
if short_n*1e9 > alive_floor_na
  let nb_peak_ramp_ratio = nb_peak_short/nb_final_short
end
print nb_peak_ratio nb_peak_ramp_ratio

* how far a 600 mV carrier moves the bias currents, against the reference without carrier
meas tran car_ref_n find i(v.xrefcar.vcopy_n) at=9.5u
meas tran car_ref_p find i(v.xrefcar.vcopy_p) at=9.5u
meas tran plain_ref_n find i(v.xref.vcopy_n) at=9.5u
meas tran plain_ref_p find i(v.xref.vcopy_p) at=9.5u
let carrier_shift_n_pct = 100*(car_ref_n/plain_ref_n - 1)
let carrier_shift_p_pct = 100*(car_ref_p/plain_ref_p - 1)
print carrier_shift_n_pct carrier_shift_p_pct

* forward bias of the signal diode's junctions while the carrier rides on the ramp: source and
* drain to the switched well, and the well to the substrate
let source_forward = v(rf_car) - v(xdet_car.well)
let drain_forward = v(vs_car) - v(xdet_car.well)
let well_forward = -v(xdet_car.well)
meas tran car_source_forward_v max source_forward from=0 to=10u
meas tran car_drain_forward_v max drain_forward from=0 to=10u
meas tran car_well_forward_v max well_forward from=0 to=10u
let carrier_junction_forward_mv = car_source_forward_v
if car_drain_forward_v > carrier_junction_forward_mv
  let carrier_junction_forward_mv = car_drain_forward_v
end
if car_well_forward_v > carrier_junction_forward_mv
  let carrier_junction_forward_mv = car_well_forward_v
end
let carrier_junction_forward_mv = 1e3*carrier_junction_forward_mv
print carrier_junction_forward_mv

* the short cases together, kept across the second run as a variable
let settle_short_us = settle_ramp1us_us
if settle_en_us > settle_short_us
  let settle_short_us = settle_en_us
end
if settle_carrier_us > settle_short_us
  let settle_short_us = settle_carrier_us
end
if settle_dc_us > settle_short_us
  let settle_short_us = settle_dc_us
end
set settle_short = $&settle_short_us

* 1 ms ramp without the carrier
alterparam carrier_end=0
reset
tran 100n 1.1m 0 2u
meas tran long_n avg i(v.xlong.vcopy_n) from=1.05m to=1.1m
meas tran err_end_long find v(err_long) at=1.1m
let above_long = time*(v(err_long) gt band)
let settle_ramp1ms_us = 1e6*(vecmax(above_long) - 950e-6)
if settle_ramp1ms_us < 0
  let settle_ramp1ms_us = 0
end
if long_n*1e9 < alive_floor_na or err_end_long > band
  let settle_ramp1ms_us = 1000
end
let settle_us = settle_ramp1ms_us
if $settle_short > settle_us
  let settle_us = $settle_short
end
print settle_ramp1ms_us settle_us
.endc

.end
