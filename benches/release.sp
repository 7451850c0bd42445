ferdet release
.param carrier_mv=600
.param tcut=2.5u

vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias

* carrier from a 200 ohm source, on from 1 us, cut at tcut within one cycle
vrfdc rfdc 0 {vdd}
benv env 0 v = {carrier_mv*1e-3}*(time > 1u)*(time < tcut)
bcar rfs rfdc v = v(env)*sin(2*3.14159265*40e6*time)
rrf rfs rf 200

xdet vdd 0 rf nb vs vr ferdet_detector
xcmp vdd 0 vs vr nb pb comp ferdet_comparator
xload ld comp vdd 0 sg13g2_inv_1

.tran 0.5n 3.5u
.meas tran release_s trig v(env) val={carrier_mv*0.5e-3} fall=1 targ v(comp) val={vdd/2} td={tcut} fall=1
.meas tran release_ns param='release_s*1e9'
.meas tran vs_rest avg v(vs) from=0.7u to=0.95u
.meas tran vr_rest avg v(vr) from=0.7u to=0.95u
.meas tran offset_mv param='(vr_rest-vs_rest)*1e3'
.meas tran vs_on avg v(vs) from=2.1u to=2.45u
.meas tran vr_on avg v(vr) from=2.1u to=2.45u
.meas tran clamp_mv param='(vs_on-vr_on)*1e3'
.meas tran idd_on avg i(vsupply) from=2.1u to=2.45u
.meas tran idd_off avg i(vsupply) from=0.7u to=0.95u
.meas tran clamp_ua param='(idd_off-idd_on)*1e6'

* forward bias of the signal diode's junctions to its switched well
.meas tran source_forward_v max par('v(rf)-v(xdet.well)') from=1.5u to=2.45u
.meas tran drain_forward_v max par('v(vs)-v(xdet.well)') from=1.5u to=2.45u
.meas tran junction_forward_mv param='max(source_forward_v,drain_forward_v)*1e3'
.end
