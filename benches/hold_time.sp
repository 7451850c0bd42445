ferdet hold timer, edge delays of one high and one low pulse

* supplies, the timer on its own source as in the hold testbench
vdd vdd 0 {vdd}
vhold vdd_hold 0 {vdd}

* bias and demodulator enabled 10 ns into the run, because with EN high from t=0 the operating
* point failed at one seed at slow. the pulses start 3 us later, once NB has settled
venable en 0 pwl 0 0 10n 0 11n {vdd}
rtrim1 trim1 0 1k
xbias vdd 0 en vdd trim1 nb pb ferdet_bias

* input drive, the source is the complement of IN
* IN is high from 3400 to 3700 ns, then high from 4000 ns with a low pulse from 4400 to 4700 ns
vdrive drive 0 pwl
+ 0 {vdd}
+ 3400n {vdd} 3401n 0 3700n 0 3701n {vdd}
+ 4000n {vdd} 4001n 0
+ 4400n 0 4401n {vdd} 4700n {vdd} 4701n 0
rdrive drive drive_in 1k
xdriver in drive_in vdd 0 sg13g2_inv_1

xhold vdd_hold 0 in nb pb out ferdet_hold
* the demodulator as load, its outputs on kit cell inputs
xdemod vdd 0 en out nb pb demod_data demod_clk ferdet_demod
xloaddata data_load demod_data vdd 0 sg13g2_inv_1
xloadclk clk_load demod_clk vdd 0 sg13g2_inv_1

.save v(vdd) v(in) v(out)

* the delays are the area between IN and OUT over vdd, as in the hold testbench. that area
* also reads on an output that never moved, so they are printed only when OUT was below 10 %
* of the supply before, between and during the pulses where IN is low, and above 90 % where
* IN is high
.control
tran 1n 5000n 0 5n
let supply = v(vdd)[0]

meas tran low_before max v(out) from=3300n to=3380n
meas tran low_after max v(out) from=3900n to=4000n
meas tran low_pulse max v(out) from=4600n to=4700n
meas tran high_pulse min v(out) from=3600n to=3700n
meas tran high_before min v(out) from=4300n to=4400n
meas tran high_after min v(out) from=4900n to=5000n
let out_low_v = low_before
if low_after gt out_low_v
  let out_low_v = low_after
end
if low_pulse gt out_low_v
  let out_low_v = low_pulse
end
let out_high_v = high_pulse
if high_before lt out_high_v
  let out_high_v = high_before
end
if high_after lt out_high_v
  let out_high_v = high_after
end
print out_low_v out_high_v

meas tran lag_in_rise integ v(in) from=3380n to=3600n
meas tran lag_out_rise integ v(out) from=3380n to=3600n
meas tran lag_in_fall integ v(in) from=3680n to=3900n
meas tran lag_out_fall integ v(out) from=3680n to=3900n
if out_low_v lt 0.1*supply and out_high_v gt 0.9*supply
  let delay_rise_ns = (lag_in_rise - lag_out_rise)/supply*1e9
  let delay_fall_ns = (lag_out_fall - lag_in_fall)/supply*1e9
  print delay_rise_ns delay_fall_ns
else
  echo "hold_time: OUT did not follow IN between the rails, so no delay is printed"
end
.endc
.end
