ferdet pulse_width
.param carrier_mv=220 ripple_mvpp=0 ripple_start=1u
.include receiver.inc
.include ../tests/cases/pulse_width.inc

.save v(rfdiff) v(clk) v(data) v(xdut.env) v(xdut.comp) v(rf) v(vdd)

.control
tran 1n 40u
meas tran carrier_peak_v max v(rfdiff) from=3.4u to=3.7u
let carrier_peak_mv = carrier_peak_v*1000
print carrier_peak_mv
wrdata waves.txt v(clk) v(data) v(xdut.env) v(xdut.comp)
.endc
.end
