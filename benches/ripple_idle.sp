ferdet ripple_idle
.param carrier_mv=220 ripple_mvpp=100 ripple_start=1u supply_initial=0 supply_ramp=100n
.include receiver.inc
.include ../tests/cases/ripple_burst.inc

.save v(clk) v(data) v(xdut.env) v(xdut.comp) v(vdd)


.control
tran 1n 28u
meas tran ripple_seen_v pp v(vdd) from=2u to=20u
let ripple_seen_mvpp = ripple_seen_v*1000
print ripple_seen_mvpp
wrdata waves.txt v(clk) v(data) v(xdut.env) v(xdut.comp)
.endc
.end
