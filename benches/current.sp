ferdet current
* the supply is steady at t=0 with EN low, as in a chip testbench, so the run starts from the
* operating point of the off state
.param carrier_mv=220 ripple_mvpp=0 ripple_start=1u supply_initial={vdd} supply_ramp=100n
.include receiver.inc
.include ../tests/cases/enable_burst.inc

.save v(rf) v(vdd) v(clk) v(data) v(xdut.env) v(xdut.comp) i(vsupply)

.control
tran 1n 8.5u

* the supply source feeds the tank's DC path too, so this is all that the macro draws.
* bits 0 to 3 alternate ones and zeros, the carrier duty of the random frame
meas tran supply_a avg i(vsupply) from=3u to=7u
let idd_ua = -supply_a*1e6
meas tran idle_a avg i(vsupply) from=2u to=2.9u
let idd_idle_ua = -idle_a*1e6
meas tran off_a avg i(vsupply) from=0.1u to=0.19u
let idd_off_ua = -off_a*1e6
print idd_ua idd_idle_ua idd_off_ua

let carrier = v(rf) - v(vdd)
meas tran carrier_peak_v max carrier from=3.4u to=3.7u
let carrier_peak_mv = carrier_peak_v*1000
print carrier_peak_mv
wrdata waves.txt v(clk) v(data) v(xdut.env) v(xdut.comp)
.endc
.end
