ferdet power_up
* EN strapped to the supply, which ramps up from 0 V over 1 us
.param carrier_mv=220 ripple_mvpp=0 ripple_start=1u supply_initial=0 supply_ramp=1u
.include ../circuits/ferdet.sp
.include channel.inc
.include ../tests/cases/power_up_burst.inc

renable vdd en 1k
rtrim0 vdd trim0 1k
rtrim1 trim1 0 1k
xdut vdd 0 rf en trim0 trim1 data clk ferdet
xloaddata dataload data vdd 0 sg13g2_inv_1
xloadclk clkload clk vdd 0 sg13g2_inv_1

.save v(rf) v(vdd) v(clk) v(data) v(xdut.env) v(xdut.comp)

.control
tran 1n 11.5u
wrdata waves.txt v(clk) v(data) v(xdut.env) v(xdut.comp)
.endc
.end
