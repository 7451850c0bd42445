* the whole receiver on the reader and tank model, outputs loaded by kit cell inputs
* sign-off supplies the leaf cells, so only the top cell is included here
.include ../circuits/ferdet.sp
.include channel.inc

* static pins through a source impedance, trim code 01
venable enable 0 pwl(0 0 0.2u 0 0.201u {vdd})
renable enable en 1k
rtrim0 vdd trim0 1k
rtrim1 trim1 0 1k

xdut vdd 0 rf en trim0 trim1 data clk ferdet
xloaddata dataload data vdd 0 sg13g2_inv_1
xloadclk clkload clk vdd 0 sg13g2_inv_1
