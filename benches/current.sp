ferdet current
.param carrier_mv=220 ripple_mvpp=0 ripple_start=1u
* the specification's supply current limit, for the margin printed below
.param limit_ua=25
.include receiver.inc
.include ../tests/cases/frame_random.inc

.save v(rf) v(vdd) i(vsupply)
.tran 1n 39u

* the supply source feeds the tank's DC path too, so this is all that the macro draws
.meas tran supply_a avg i(vsupply) from=3u to=39u
.meas tran idd_ua param='-supply_a*1e6'
.meas tran margin_ua param='limit_ua - idd_ua'
.meas tran idle_a avg i(vsupply) from=2u to=2.9u
.meas tran idd_idle_ua param='-idle_a*1e6'
.meas tran rf_max max v(rf) from=3.4u to=3.7u
.meas tran vdd_mean avg v(vdd) from=3.4u to=3.7u
.meas tran carrier_peak_mv param='(rf_max-vdd_mean)*1e3'
.end
