ferdet bias start-up after supply ramps and enable
.include ../circuits/ferdet_bias.sp

* every case is its own bias with its own supply and loads. a reference copy
* powered at t=0 gives each case its final currents, because a .meas result
* cannot set the level of a later .meas.
.param ramp_start=20u
.param enable_fall=10u
.param enable_rise=40u
.param long_ramp=1m
.param tend=1.1m
.param t95_short={ramp_start + 0.95u}
.param t95_long={0.95 * long_ramp}
.param alive_floor=20n
.param band=0.05
.param carrier_end=30u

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
xrel_car vdd_car 0 rf_car nb_car pb_car vs_car vr_car ferdet_release

* its reference, powered at t=0 with the same carrier
vsup_refcar sup_refcar 0 pwl(0 0 1u {vdd})
rsup_refcar sup_refcar vdd_refcar 10
bcarrier_ref rfsource_refcar vdd_refcar v = 0.6*(time < carrier_end)*sin(2*3.14159265*40e6*time)
rrf_refcar rfsource_refcar rf_refcar 200
xrefcar vdd_refcar vdd_refcar nb_refcar pb_refcar bias_case
xdet_refcar vdd_refcar 0 rf_refcar nb_refcar vs_refcar vr_refcar ferdet_detector
xrel_refcar vdd_refcar 0 rf_refcar nb_refcar pb_refcar vs_refcar vr_refcar ferdet_release

* enable toggled at steady supply
vsup_en sup_en 0 pwl(0 0 1u {vdd})
rsup_en sup_en vdd_en 10
ven en_drive 0 pwl(0 {vdd} {enable_fall} {vdd} {enable_fall + 1n} 0 {enable_rise} 0 {enable_rise + 1n} {vdd})
ren en_drive en 1k
xen vdd_en en nb_en pb_en bias_case

* deviation from the reference
* each error is held at 1 before its start time so that the last crossing of the
* band always exists.
.func ratio_error(case, ref) {abs(case / max(ref, 1p) - 1)}
berr_short err_short 0 v = time < t95_short ? 1 : max(ratio_error(i(v.xshort.vcopy_n), i(v.xref.vcopy_n)), ratio_error(i(v.xshort.vcopy_p), i(v.xref.vcopy_p)))
berr_long err_long 0 v = time < t95_long ? 1 : max(ratio_error(i(v.xlong.vcopy_n), i(v.xref.vcopy_n)), ratio_error(i(v.xlong.vcopy_p), i(v.xref.vcopy_p)))
berr_car err_car 0 v = time < t95_short ? 1 : max(ratio_error(i(v.xcar.vcopy_n), i(v.xrefcar.vcopy_n)), ratio_error(i(v.xcar.vcopy_p), i(v.xrefcar.vcopy_p)))
berr_en err_en 0 v = time < enable_rise ? 1 : max(ratio_error(i(v.xen.vcopy_n), i(v.xref.vcopy_n)), ratio_error(i(v.xen.vcopy_p), i(v.xref.vcopy_p)))

.tran 20n {tend} 0 0.2u

* final currents
.meas tran iref_n_na avg par('i(v.xen.vcopy_n) * 1e9') from={tend - 50u} to={tend}
.meas tran iref_p_na avg par('i(v.xen.vcopy_p) * 1e9') from={tend - 50u} to={tend}
.meas tran idd_bias_ua avg par('i(v.xen.vidd) * 1e6') from={tend - 50u} to={tend}
.meas tran idd_off_na avg par('i(v.xen.vidd) * 1e9') from={enable_rise - 10u} to={enable_rise - 1u}
.meas tran iref_low_na param='min(iref_n_na, iref_p_na)'
.meas tran err_end_short find v(err_short) at={tend}
.meas tran err_end_long find v(err_long) at={tend}
.meas tran err_end_en find v(err_en) at={tend}
.meas tran err_end_car find v(err_car) at={carrier_end - 0.5u}

* settling
* a dead or unsettled case is given 1000 us so that the row fails
.meas tran last_short when v(err_short)={band} cross=last
.meas tran last_long when v(err_long)={band} cross=last
.meas tran last_en when v(err_en)={band} cross=last
.meas tran last_car when v(err_car)={band} cross=last from=0 to={carrier_end - 0.5u}
.meas tran settle_ramp1us_us param='iref_low_na > alive_floor * 1e9 && err_end_short < band ? (last_short - t95_short) * 1e6 : 1000'
.meas tran settle_ramp1ms_us param='iref_low_na > alive_floor * 1e9 && err_end_long < band ? (last_long - t95_long) * 1e6 : 1000'
.meas tran settle_en_us param='iref_low_na > alive_floor * 1e9 && err_end_en < band ? (last_en - enable_rise) * 1e6 : 1000'
* how far a 600 mV carrier moves the bias currents, against the reference without carrier
.meas tran carrier_shift_n_pct find par('100*(i(v.xrefcar.vcopy_n)/i(v.xref.vcopy_n) - 1)') at={carrier_end - 0.5u}
.meas tran carrier_shift_p_pct find par('100*(i(v.xrefcar.vcopy_p)/i(v.xref.vcopy_p) - 1)') at={carrier_end - 0.5u}
.meas tran settle_carrier_us param='iref_low_na > alive_floor * 1e9 && err_end_car < band ? (last_car - t95_short) * 1e6 : 1000'
.meas tran settle_us param='max(max(settle_ramp1us_us, settle_carrier_us), max(settle_ramp1ms_us, settle_en_us))'

* forward bias of the signal diode's junctions while the carrier rides on the ramp: source and
* drain to the switched well, and the well to the substrate
.meas tran car_source_forward_v max par('v(rf_car) - v(xdet_car.well)') from=0 to={carrier_end}
.meas tran car_drain_forward_v max par('v(vs_car) - v(xdet_car.well)') from=0 to={carrier_end}
.meas tran car_well_forward_v max par('-v(xdet_car.well)') from=0 to={carrier_end}
.meas tran carrier_junction_forward_mv param='1e3*max(car_well_forward_v, max(car_source_forward_v, car_drain_forward_v))'

.end
