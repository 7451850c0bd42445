ferdet ripple_frame
.param carrier_mv=220 ripple_mvpp=100 ripple_start=3u supply_initial=0 supply_ramp=100n
.include receiver.inc
.include ../tests/cases/frame_random.inc

.save v(rf) v(vdd) v(clk) v(data) v(xdut.env) v(xdut.comp)

.control
* the last word bit is captured by the CLK rise that starts the frame's last bit, at 38 us
tran 1n 38.6u
let carrier = v(rf) - v(vdd)
meas tran carrier_peak_v max carrier from=3.4u to=3.7u
let carrier_peak_mv = carrier_peak_v*1000
print carrier_peak_mv
meas tran ripple_seen_v pp v(vdd) from=5u to=22u
let ripple_seen_mvpp = ripple_seen_v*1000
print ripple_seen_mvpp
wrdata waves.txt v(clk) v(data) v(xdut.env) v(xdut.comp)
.endc
.end
