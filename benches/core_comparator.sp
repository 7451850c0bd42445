ferdet comparator trip points
.include ../circuits/ferdet_bias.sp

vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias

* INN held where the detector outputs rest, INP swept 40 mV either side of it,
* first up and then down at 2 mV/us, after 5 us for the bias to start.
* a sweep four times slower moved neither trip by more than 0.1 mV at fast
vreference inn 0 {vdd-0.3}
vdifference inp inn pwl(0 -40m 5u -40m 45u 40m 85u -40m)
vhalf half 0 {vdd/2}
xcmp vdd 0 en inp inn nb pb out ferdet_comparator

.save v(inp) v(inn) v(out) v(half)

.control
set num_threads=1
tran 10n 85u
let difference = v(inp) - v(inn)
meas tran rising_v find difference when v(out)=v(half) rise=1 td=5u
meas tran falling_v find difference when v(out)=v(half) fall=1 td=5u
let rising_mv = rising_v*1e3
let falling_mv = falling_v*1e3
let hysteresis_mv = rising_mv - falling_mv
print rising_mv falling_mv hysteresis_mv
.endc
.end
