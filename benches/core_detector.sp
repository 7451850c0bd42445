ferdet detector rest offset
.include ../circuits/ferdet_bias.sp

vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias

* no carrier, RF rests at the supply through the tank's source impedance
vrfdc rfdc 0 {vdd}
rrf rfdc rf 200
xdet vdd 0 rf nb vs vr ferdet_detector

.save v(vs) v(vr)

.control
set num_threads=1
tran 2n 4u
meas tran vs_rest avg v(vs) from=3u to=4u
meas tran vr_rest avg v(vr) from=3u to=4u
let offset_mv = (vr_rest - vs_rest)*1e3
print offset_mv
.endc
.end
