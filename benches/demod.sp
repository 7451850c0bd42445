ferdet demodulator, pulse-width sequence from a kit inverter

* bench bias reference, one 100 nA unit on NB and on PB
* the bias shares EN, as in the macro, so the start-up hold waits for it
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias
* gate loads of the other blocks, so the bias starts about as slowly as in the macro
xloadnb nb 0 cparasitic c=600f
xloadpb pb vdd cparasitic c=300f

* supplies, the block on its own source for idd
vdut vdd_dut 0 {vdd}
vbench vdd 0 {vdd}

* enable, low for the first 500 ns
ven en_src 0 pwl(0 0 500n 0 501n {vdd})
ren en_src en 1k

* ENV is high while EN is low, as the comparator rests high then, and falls 0.3 us after EN,
* before the start-up hold ends. 1 us bits follow from 3.25 us: bits 1 and 2 are the preamble,
* bits 3 to 21 the sequence (65 65 80 65 20 65 35 80 80 20 80 35 20 20 35 35 65 75 25 % high)
* and bits 22 and 23 the trailer
* the drive is inverted, since the kit inverter turns it into ENV
vdrive drive_src 0 pwl(0n 0 799.5n 0 800.5n {vdd} 3249.5n {vdd} 3250.5n 0
+ 3999.5n 0 4000.5n {vdd} 4249.5n {vdd} 4250.5n 0 4499.5n 0 4500.5n {vdd} 5249.5n {vdd} 5250.5n 0
+ 5899.5n 0 5900.5n {vdd} 6249.5n {vdd} 6250.5n 0 6899.5n 0 6900.5n {vdd} 7249.5n {vdd} 7250.5n 0
+ 8049.5n 0 8050.5n {vdd} 8249.5n {vdd} 8250.5n 0 8899.5n 0 8900.5n {vdd} 9249.5n {vdd} 9250.5n 0
+ 9449.5n 0 9450.5n {vdd} 10249.5n {vdd} 10250.5n 0 10899.5n 0 10900.5n {vdd} 11249.5n {vdd} 11250.5n 0
+ 11599.5n 0 11600.5n {vdd} 12249.5n {vdd} 12250.5n 0 13049.5n 0 13050.5n {vdd} 13249.5n {vdd} 13250.5n
+ 0 14049.5n 0 14050.5n {vdd} 14249.5n {vdd} 14250.5n 0 14449.5n 0 14450.5n {vdd} 15249.5n {vdd}
+ 15250.5n 0 16049.5n 0 16050.5n {vdd} 16249.5n {vdd} 16250.5n 0 16599.5n 0 16600.5n {vdd} 17249.5n
+ {vdd} 17250.5n 0 17449.5n 0 17450.5n {vdd} 18249.5n {vdd} 18250.5n 0 18449.5n 0 18450.5n {vdd}
+ 19249.5n {vdd} 19250.5n 0 19599.5n 0 19600.5n {vdd} 20249.5n {vdd} 20250.5n 0 20599.5n 0 20600.5n
+ {vdd} 21249.5n {vdd} 21250.5n 0 21899.5n 0 21900.5n {vdd} 22249.5n {vdd} 22250.5n 0 22999.5n 0
+ 23000.5n {vdd} 23249.5n {vdd} 23250.5n 0 23499.5n 0 23500.5n {vdd} 24249.5n {vdd} 24250.5n 0
+ 24499.5n 0 24500.5n {vdd} 25249.5n {vdd} 25250.5n 0 25999.5n 0 26000.5n {vdd})
rdrive drive_src drive 100
xdrive env drive vdd 0 sg13g2_inv_1

xdut vdd_dut 0 en env nb pb data clk ferdet_demod

* next-stage loads
xloaddata data_load data vdd 0 sg13g2_inv_1
xloadclk clk_load clk vdd 0 sg13g2_inv_1

* a second demodulator whose ENV stays high from the start until 4 us, past the end of the
* hold at every corner, so READY must wait for that fall and CLK must stay low
vdrivelate drivelate_src 0 pwl(0n 0 3999.5n 0 4000.5n {vdd})
rdrivelate drivelate_src drivelate 100
xdrivelate envlate drivelate vdd 0 sg13g2_inv_1
xlate vdd 0 en envlate nb pb datalate clklate ferdet_demod
xloaddatalate datalate_load datalate vdd 0 sg13g2_inv_1
xloadclklate clklate_load clklate vdd 0 sg13g2_inv_1

.save v(env) v(data) v(clk) v(xdut.v1) v(xdut.v2) v(xdut.ready) i(vdut)
.save v(envlate) v(clklate) v(datalate) v(xlate.ready) v(xlate.doneb)
* tmax of 50 ns, the default of tstep triples the run time
.tran 1n 26250n 0 50n

* start-up hold from EN
.meas tran ready_s when v(xdut.ready)={vdd/2} rise=1
.meas tran ready_after_en_us param='(ready_s - 500.5n)*1e6'

* held low while EN is low, with ENV high
.meas tran data_max_off max v(data) from=0 to=490n
.meas tran clk_max_off max v(clk) from=0 to=490n
.meas tran data_low_en param='data_max_off < 0.1*vdd'
.meas tran clk_low_en param='clk_max_off < 0.1*vdd'

* the ENV fall after EN is no bit, so CLK first rises with the preamble
.meas tran clk_first_s when v(clk)={vdd/2} rise=1
.meas tran clk_first_us param='clk_first_s*1e6'

* a hold that ends while ENV is high waits for its fall, and no CLK edge follows
.meas tran late_done_s when v(xlate.doneb)={vdd/2} fall=1
.meas tran late_ready_s when v(xlate.ready)={vdd/2} rise=1
.meas tran late_done_after_en_us param='(late_done_s - 500.5n)*1e6'
.meas tran late_ready_after_env_ns param='(late_ready_s - 4000n)*1e9'
.meas tran late_clk_max max v(clklate) from=0 to=26250n
.meas tran late_data_max max v(datalate) from=0 to=26250n
.meas tran late_ready_ok param='(late_done_s < 3950n) * (late_ready_s > 4000n) * (late_clk_max < 0.1*vdd) * (late_data_max < 0.1*vdd)'

* each sequence bit from DATA at the CLK rise that starts the second bit after it
.meas tran data3 find v(data) when v(clk)={vdd/2} rise=1 td=7150n
.meas tran data4 find v(data) when v(clk)={vdd/2} rise=1 td=8150n
.meas tran data5 find v(data) when v(clk)={vdd/2} rise=1 td=9150n
.meas tran data6 find v(data) when v(clk)={vdd/2} rise=1 td=10150n
.meas tran data7 find v(data) when v(clk)={vdd/2} rise=1 td=11150n
.meas tran data8 find v(data) when v(clk)={vdd/2} rise=1 td=12150n
.meas tran data9 find v(data) when v(clk)={vdd/2} rise=1 td=13150n
.meas tran data10 find v(data) when v(clk)={vdd/2} rise=1 td=14150n
.meas tran data11 find v(data) when v(clk)={vdd/2} rise=1 td=15150n
.meas tran data12 find v(data) when v(clk)={vdd/2} rise=1 td=16150n
.meas tran data13 find v(data) when v(clk)={vdd/2} rise=1 td=17150n
.meas tran data14 find v(data) when v(clk)={vdd/2} rise=1 td=18150n
.meas tran data15 find v(data) when v(clk)={vdd/2} rise=1 td=19150n
.meas tran data16 find v(data) when v(clk)={vdd/2} rise=1 td=20150n
.meas tran data17 find v(data) when v(clk)={vdd/2} rise=1 td=21150n
.meas tran data18 find v(data) when v(clk)={vdd/2} rise=1 td=22150n
.meas tran data19 find v(data) when v(clk)={vdd/2} rise=1 td=23150n
.meas tran data20 find v(data) when v(clk)={vdd/2} rise=1 td=24150n
.meas tran data21 find v(data) when v(clk)={vdd/2} rise=1 td=25150n
.meas tran bits_ok param='(data3 > vdd/2) + (data4 > vdd/2) + (data5 > vdd/2) + (data6 > vdd/2) + (data7 < vdd/2) + (data8 > vdd/2) + (data9 < vdd/2) + (data10 > vdd/2) + (data11 > vdd/2) + (data12 < vdd/2) + (data13 > vdd/2) + (data14 < vdd/2) + (data15 < vdd/2) + (data16 < vdd/2) + (data17 < vdd/2) + (data18 < vdd/2) + (data19 > vdd/2) + (data20 > vdd/2) + (data21 < vdd/2)'

* capacitor voltages at the decision of bit 3 (65 %) and bit 9 (35 %)
.meas tran v1_one65 find v(xdut.v1) when v(env)={vdd/2} rise=1 td=6150n
.meas tran v2_one65 find v(xdut.v2) when v(env)={vdd/2} rise=1 td=6150n
.meas tran v1_zero35 find v(xdut.v1) when v(env)={vdd/2} rise=1 td=12150n
.meas tran v2_zero35 find v(xdut.v2) when v(env)={vdd/2} rise=1 td=12150n
.meas tran v1_decide_one65_mv param='1e3*v1_one65'
.meas tran v2_decide_one65_mv param='1e3*v2_one65'
.meas tran v1_decide_zero35_mv param='1e3*v1_zero35'
.meas tran v2_decide_zero35_mv param='1e3*v2_zero35'

* source headroom at the end of the longest phase, bit 5 (80 %)
.meas tran v1_one80 find v(xdut.v1) when v(env)={vdd/2} fall=1 td=7350n
.meas tran headroom80_mv param='1e3*(vdd - v1_one80)'

* DATA setup and hold against CLK rising, at every DATA edge from bit 3 on
.meas tran setup3 trig v(data) val={vdd/2} cross=1 td=5250n targ v(clk) val={vdd/2} rise=1 td=5350n
.meas tran hold3 trig v(clk) val={vdd/2} rise=1 td=5150n targ v(data) val={vdd/2} cross=1 td=5150n
.meas tran setup4 trig v(data) val={vdd/2} cross=1 td=6250n targ v(clk) val={vdd/2} rise=1 td=6350n
.meas tran hold4 trig v(clk) val={vdd/2} rise=1 td=6150n targ v(data) val={vdd/2} cross=1 td=6150n
.meas tran setup8 trig v(data) val={vdd/2} cross=1 td=10250n targ v(clk) val={vdd/2} rise=1 td=10350n
.meas tran hold8 trig v(clk) val={vdd/2} rise=1 td=10150n targ v(data) val={vdd/2} cross=1 td=10150n
.meas tran setup9 trig v(data) val={vdd/2} cross=1 td=11250n targ v(clk) val={vdd/2} rise=1 td=11350n
.meas tran hold9 trig v(clk) val={vdd/2} rise=1 td=11150n targ v(data) val={vdd/2} cross=1 td=11150n
.meas tran setup10 trig v(data) val={vdd/2} cross=1 td=12250n targ v(clk) val={vdd/2} rise=1 td=12350n
.meas tran hold10 trig v(clk) val={vdd/2} rise=1 td=12150n targ v(data) val={vdd/2} cross=1 td=12150n
.meas tran setup11 trig v(data) val={vdd/2} cross=1 td=13250n targ v(clk) val={vdd/2} rise=1 td=13350n
.meas tran hold11 trig v(clk) val={vdd/2} rise=1 td=13150n targ v(data) val={vdd/2} cross=1 td=13150n
.meas tran setup13 trig v(data) val={vdd/2} cross=1 td=15250n targ v(clk) val={vdd/2} rise=1 td=15350n
.meas tran hold13 trig v(clk) val={vdd/2} rise=1 td=15150n targ v(data) val={vdd/2} cross=1 td=15150n
.meas tran setup14 trig v(data) val={vdd/2} cross=1 td=16250n targ v(clk) val={vdd/2} rise=1 td=16350n
.meas tran hold14 trig v(clk) val={vdd/2} rise=1 td=16150n targ v(data) val={vdd/2} cross=1 td=16150n
.meas tran setup15 trig v(data) val={vdd/2} cross=1 td=17250n targ v(clk) val={vdd/2} rise=1 td=17350n
.meas tran hold15 trig v(clk) val={vdd/2} rise=1 td=17150n targ v(data) val={vdd/2} cross=1 td=17150n
.meas tran setup20 trig v(data) val={vdd/2} cross=1 td=22250n targ v(clk) val={vdd/2} rise=1 td=22350n
.meas tran hold20 trig v(clk) val={vdd/2} rise=1 td=22150n targ v(data) val={vdd/2} cross=1 td=22150n
.meas tran setup22 trig v(data) val={vdd/2} cross=1 td=24250n targ v(clk) val={vdd/2} rise=1 td=24350n
.meas tran hold22 trig v(clk) val={vdd/2} rise=1 td=24150n targ v(data) val={vdd/2} cross=1 td=24150n
.meas tran setup_ns param='1e9*min(setup3, min(setup4, min(setup8, min(setup9, min(setup10, min(setup11, min(setup13, min(setup14, min(setup15, min(setup20, setup22))))))))))'
.meas tran hold_ns param='1e9*min(hold3, min(hold4, min(hold8, min(hold9, min(hold10, min(hold11, min(hold13, min(hold14, min(hold15, min(hold20, hold22))))))))))'

* block current with EN low and ENV high
.meas tran idd_off avg i(vdut) from=300n to=490n
.meas tran idd_en_low_na param='-1e9*idd_off'

* block current once enabled
.meas tran idd_avg avg i(vdut) from=3250n to=26250n
.meas tran idd_demod_ua param='-1e6*idd_avg'
.end
