* the whole receiver on the reader and tank model, outputs loaded by kit cell inputs
* sign-off supplies the leaf cells, so only the top cell is included here
.include ../circuits/ferdet.sp
.include channel.inc

.param trim0=1 trim1=0

* static pins through a source impedance, trim code 01 unless set
venable enable 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable en 1k
etrim0 trim0_rail 0 vdd 0 {trim0}
rtrim0 trim0_rail trim0 1k
etrim1 trim1_rail 0 vdd 0 {trim1}
rtrim1 trim1_rail trim1 1k

xdut vdd 0 rf en trim0 trim1 data clk ferdet
xloaddata dataload data vdd 0 sg13g2_inv_1
xloadclk clkload clk vdd 0 sg13g2_inv_1
