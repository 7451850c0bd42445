ferdet hold timer, edge delays of one high and one low pulse

* supplies, the timer on its own source as in the hold testbench
vdd vdd 0 {vdd}
vhold vdd_hold 0 {vdd}

* bias
rtrim1 trim1 0 1k
xbias vdd 0 vdd vdd trim1 nb pb ferdet_bias

* input drive, the source is the complement of IN
* IN is high from 400 to 700 ns, then high from 1000 ns with a low pulse from 1400 to 1700 ns
vdrive drive 0 pwl
+ 0 {vdd}
+ 400n {vdd} 401n 0 700n 0 701n {vdd}
+ 1000n {vdd} 1001n 0
+ 1400n 0 1401n {vdd} 1700n {vdd} 1701n 0
rdrive drive drive_in 1k
xdriver in drive_in vdd 0 sg13g2_inv_1

xhold vdd_hold 0 in nb pb out ferdet_hold
* the demodulator as load, its outputs on kit cell inputs
xdemod vdd 0 vdd out nb pb demod_data demod_clk ferdet_demod
xloaddata data_load demod_data vdd 0 sg13g2_inv_1
xloadclk clk_load demod_clk vdd 0 sg13g2_inv_1

.save v(vdd) v(in) v(out)

* the delays are the area between IN and OUT over vdd, as in the hold testbench. that area
* also reads on an output that never moved, so they are printed only when OUT was below 10 %
* of the supply before, between and during the pulses where IN is low, and above 90 % where
* IN is high
.control
tran 1n 2000n 0 5n
let supply = v(vdd)[0]

meas tran low_before max v(out) from=300n to=380n
meas tran low_after max v(out) from=900n to=1000n
meas tran low_pulse max v(out) from=1600n to=1700n
meas tran high_pulse min v(out) from=600n to=700n
meas tran high_before min v(out) from=1300n to=1400n
meas tran high_after min v(out) from=1900n to=2000n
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

meas tran lag_in_rise integ v(in) from=380n to=600n
meas tran lag_out_rise integ v(out) from=380n to=600n
meas tran lag_in_fall integ v(in) from=680n to=900n
meas tran lag_out_fall integ v(out) from=680n to=900n
if out_low_v lt 0.1*supply and out_high_v gt 0.9*supply
  let delay_rise_ns = (lag_in_rise - lag_out_rise)/supply*1e9
  let delay_fall_ns = (lag_out_fall - lag_in_fall)/supply*1e9
  print delay_rise_ns delay_fall_ns
else
  echo "hold_time: OUT did not follow IN between the rails, so no delay is printed"
end
.endc
.end
