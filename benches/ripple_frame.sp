ferdet ripple_frame
.param carrier_mv=220 ripple_mvpp=100 ripple_start=3u
.include receiver.inc
.include ../tests/cases/frame_random.inc

.save v(rfdiff) v(clk) v(data) v(xdut.env) v(xdut.comp) v(rf) v(vdd)

.meas tran carrier_peak_v max v(rfdiff) from=3.4u to=3.7u
.meas tran carrier_peak_mv param='carrier_peak_v*1e3'
.meas tran ripple_seen_v pp v(vdd) from=5u to=22u
.meas tran ripple_seen_mvpp param='ripple_seen_v*1e3'

.control
tran 1n 40u
wrdata waves.txt v(clk) v(data) v(xdut.env) v(xdut.comp)
.endc
.end
