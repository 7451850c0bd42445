ferdet hold timer, glitch rejection and pulse width

* supplies, the timer on its own source for its current
vdd vdd 0 {vdd}
vhold vdd_hold 0 {vdd}

* bias
rtrim1 trim1 0 1k
xbias vdd 0 vdd vdd trim1 nb pb ferdet_bias

* input drive, the source is the complement of IN
vdrive drive 0 pwl
+ 0 {vdd}
+ 400n {vdd} 401n 0 700n 0 701n {vdd}
+ 1000n {vdd} 1001n 0 1040n 0 1041n {vdd}
+ 1300n {vdd} 1301n 0 1340n 0 1341n {vdd}
+ 1600n {vdd} 1601n 0 1720n 0 1721n {vdd}
+ 1900n {vdd} 1901n 0 2020n 0 2021n {vdd}
+ 2200n {vdd} 2201n 0 2230n 0 2231n {vdd}
+ 2500n {vdd} 2501n 0 2535n 0 2536n {vdd}
+ 2800n {vdd} 2801n 0 2840n 0 2841n {vdd}
+ 3100n {vdd} 3101n 0 3145n 0 3146n {vdd}
+ 3400n {vdd} 3401n 0 3450n 0 3451n {vdd}
+ 3700n {vdd} 3701n 0 3755n 0 3756n {vdd}
+ 4000n {vdd} 4001n 0 4060n 0 4061n {vdd}
+ 4300n {vdd} 4301n 0 4365n 0 4366n {vdd}
+ 4600n {vdd} 4601n 0 4670n 0 4671n {vdd}
+ 4900n {vdd} 4901n 0 4975n 0 4976n {vdd}
+ 5200n {vdd} 5201n 0 5280n 0 5281n {vdd}
+ 5500n {vdd} 5501n 0 5585n 0 5586n {vdd}
+ 5800n {vdd} 5801n 0 5890n 0 5891n {vdd}
+ 6100n {vdd} 6101n 0 6195n 0 6196n {vdd}
+ 6400n {vdd} 6401n 0 6500n 0 6501n {vdd}
+ 6700n {vdd} 6701n 0 6805n 0 6806n {vdd}
+ 7000n {vdd} 7001n 0 7110n 0 7111n {vdd}
+ 7300n {vdd} 7301n 0 7415n 0 7416n {vdd}
+ 7600n {vdd} 7601n 0 7720n 0 7721n {vdd}
+ 7950n {vdd} 7951n 0
+ 8350n 0 8351n {vdd} 8650n {vdd} 8651n 0
+ 8950n 0 8951n {vdd} 8990n {vdd} 8991n 0
+ 9250n 0 9251n {vdd} 9290n {vdd} 9291n 0
+ 9550n 0 9551n {vdd} 9670n {vdd} 9671n 0
+ 9850n 0 9851n {vdd} 9970n {vdd} 9971n 0
+ 10150n 0 10151n {vdd} 10180n {vdd} 10181n 0
+ 10450n 0 10451n {vdd} 10485n {vdd} 10486n 0
+ 10750n 0 10751n {vdd} 10790n {vdd} 10791n 0
+ 11050n 0 11051n {vdd} 11095n {vdd} 11096n 0
+ 11350n 0 11351n {vdd} 11400n {vdd} 11401n 0
+ 11650n 0 11651n {vdd} 11705n {vdd} 11706n 0
+ 11950n 0 11951n {vdd} 12010n {vdd} 12011n 0
+ 12250n 0 12251n {vdd} 12315n {vdd} 12316n 0
+ 12550n 0 12551n {vdd} 12620n {vdd} 12621n 0
+ 12850n 0 12851n {vdd} 12925n {vdd} 12926n 0
+ 13150n 0 13151n {vdd} 13230n {vdd} 13231n 0
+ 13450n 0 13451n {vdd} 13535n {vdd} 13536n 0
+ 13750n 0 13751n {vdd} 13840n {vdd} 13841n 0
+ 14050n 0 14051n {vdd} 14145n {vdd} 14146n 0
+ 14350n 0 14351n {vdd} 14450n {vdd} 14451n 0
+ 14650n 0 14651n {vdd} 14755n {vdd} 14756n 0
+ 14950n 0 14951n {vdd} 15060n {vdd} 15061n 0
+ 15250n 0 15251n {vdd} 15365n {vdd} 15366n 0
+ 15550n 0 15551n {vdd} 15670n {vdd} 15671n 0
rdrive drive drive_in 1k
xdriver in drive_in vdd 0 sg13g2_inv_1

xhold vdd_hold 0 in nb pb out ferdet_hold
* the demodulator as load, its outputs on kit cell inputs
xdemod vdd 0 vdd out nb pb demod_data demod_clk ferdet_demod
xloaddata data_load demod_data vdd 0 sg13g2_inv_1
xloadclk clk_load demod_clk vdd 0 sg13g2_inv_1

.tran 1n 15850n 0 5n

* glitches, high on a low input and low on a high input
.meas tran out_glitch_high_1 max v(out) from=1000n to=1280n
.meas tran out_glitch_high_2 max v(out) from=1300n to=1580n
.meas tran out_glitch_low_1 min v(out) from=8950n to=9230n
.meas tran out_glitch_low_2 min v(out) from=9250n to=9530n
.meas tran passed_glitch_high_1 param='out_glitch_high_1 > vdd/2 ? 1 : 0'
.meas tran passed_glitch_high_2 param='out_glitch_high_2 > vdd/2 ? 1 : 0'
.meas tran passed_glitch_low_1 param='out_glitch_low_1 < vdd/2 ? 1 : 0'
.meas tran passed_glitch_low_2 param='out_glitch_low_2 < vdd/2 ? 1 : 0'

* 120 ns pulses
.meas tran out_pulse_high_1 max v(out) from=1600n to=1880n
.meas tran out_pulse_high_2 max v(out) from=1900n to=2180n
.meas tran out_pulse_low_1 min v(out) from=9550n to=9830n
.meas tran out_pulse_low_2 min v(out) from=9850n to=10130n
.meas tran passed_pulse_high_1 param='out_pulse_high_1 > vdd/2 ? 1 : 0'
.meas tran passed_pulse_high_2 param='out_pulse_high_2 > vdd/2 ? 1 : 0'
.meas tran passed_pulse_low_1 param='out_pulse_low_1 < vdd/2 ? 1 : 0'
.meas tran passed_pulse_low_2 param='out_pulse_low_2 < vdd/2 ? 1 : 0'

* counts, with glitches_passed forced to -1 when no 120 ns pulse got through,
* because a dead output would otherwise read as perfect rejection
.meas tran pulses_lost param='4 - passed_pulse_high_1 - passed_pulse_high_2 - passed_pulse_low_1 - passed_pulse_low_2'
.meas tran glitches_passed param='pulses_lost > 3 ? -1 : passed_glitch_high_1 + passed_glitch_high_2 + passed_glitch_low_1 + passed_glitch_low_2'

* ladder of high pulses
.meas tran out_ladder_high_30 max v(out) from=2200n to=2480n
.meas tran out_ladder_high_35 max v(out) from=2500n to=2780n
.meas tran out_ladder_high_40 max v(out) from=2800n to=3080n
.meas tran out_ladder_high_45 max v(out) from=3100n to=3380n
.meas tran out_ladder_high_50 max v(out) from=3400n to=3680n
.meas tran out_ladder_high_55 max v(out) from=3700n to=3980n
.meas tran out_ladder_high_60 max v(out) from=4000n to=4280n
.meas tran out_ladder_high_65 max v(out) from=4300n to=4580n
.meas tran out_ladder_high_70 max v(out) from=4600n to=4880n
.meas tran out_ladder_high_75 max v(out) from=4900n to=5180n
.meas tran out_ladder_high_80 max v(out) from=5200n to=5480n
.meas tran out_ladder_high_85 max v(out) from=5500n to=5780n
.meas tran out_ladder_high_90 max v(out) from=5800n to=6080n
.meas tran out_ladder_high_95 max v(out) from=6100n to=6380n
.meas tran out_ladder_high_100 max v(out) from=6400n to=6680n
.meas tran out_ladder_high_105 max v(out) from=6700n to=6980n
.meas tran out_ladder_high_110 max v(out) from=7000n to=7280n
.meas tran out_ladder_high_115 max v(out) from=7300n to=7580n
.meas tran out_ladder_high_120 max v(out) from=7600n to=7880n
.meas tran width_ladder_high_30 param='out_ladder_high_30 > vdd/2 ? 30 : 1000'
.meas tran width_ladder_high_35 param='out_ladder_high_35 > vdd/2 ? 35 : 1000'
.meas tran width_ladder_high_40 param='out_ladder_high_40 > vdd/2 ? 40 : 1000'
.meas tran width_ladder_high_45 param='out_ladder_high_45 > vdd/2 ? 45 : 1000'
.meas tran width_ladder_high_50 param='out_ladder_high_50 > vdd/2 ? 50 : 1000'
.meas tran width_ladder_high_55 param='out_ladder_high_55 > vdd/2 ? 55 : 1000'
.meas tran width_ladder_high_60 param='out_ladder_high_60 > vdd/2 ? 60 : 1000'
.meas tran width_ladder_high_65 param='out_ladder_high_65 > vdd/2 ? 65 : 1000'
.meas tran width_ladder_high_70 param='out_ladder_high_70 > vdd/2 ? 70 : 1000'
.meas tran width_ladder_high_75 param='out_ladder_high_75 > vdd/2 ? 75 : 1000'
.meas tran width_ladder_high_80 param='out_ladder_high_80 > vdd/2 ? 80 : 1000'
.meas tran width_ladder_high_85 param='out_ladder_high_85 > vdd/2 ? 85 : 1000'
.meas tran width_ladder_high_90 param='out_ladder_high_90 > vdd/2 ? 90 : 1000'
.meas tran width_ladder_high_95 param='out_ladder_high_95 > vdd/2 ? 95 : 1000'
.meas tran width_ladder_high_100 param='out_ladder_high_100 > vdd/2 ? 100 : 1000'
.meas tran width_ladder_high_105 param='out_ladder_high_105 > vdd/2 ? 105 : 1000'
.meas tran width_ladder_high_110 param='out_ladder_high_110 > vdd/2 ? 110 : 1000'
.meas tran width_ladder_high_115 param='out_ladder_high_115 > vdd/2 ? 115 : 1000'
.meas tran width_ladder_high_120 param='out_ladder_high_120 > vdd/2 ? 120 : 1000'
.meas tran shortest_high param='min(width_ladder_high_30, min(width_ladder_high_35, min(width_ladder_high_40, min(width_ladder_high_45, min(width_ladder_high_50, min(width_ladder_high_55, min(width_ladder_high_60, min(width_ladder_high_65, min(width_ladder_high_70, min(width_ladder_high_75, min(width_ladder_high_80, min(width_ladder_high_85, min(width_ladder_high_90, min(width_ladder_high_95, min(width_ladder_high_100, min(width_ladder_high_105, min(width_ladder_high_110, min(width_ladder_high_115, width_ladder_high_120))))))))))))))))))'
* -1 when no width in the ladder passed
.meas tran reject_edge_high_ns param='shortest_high > 999 ? -1 : shortest_high'

* ladder of low pulses
.meas tran out_ladder_low_30 min v(out) from=10150n to=10430n
.meas tran out_ladder_low_35 min v(out) from=10450n to=10730n
.meas tran out_ladder_low_40 min v(out) from=10750n to=11030n
.meas tran out_ladder_low_45 min v(out) from=11050n to=11330n
.meas tran out_ladder_low_50 min v(out) from=11350n to=11630n
.meas tran out_ladder_low_55 min v(out) from=11650n to=11930n
.meas tran out_ladder_low_60 min v(out) from=11950n to=12230n
.meas tran out_ladder_low_65 min v(out) from=12250n to=12530n
.meas tran out_ladder_low_70 min v(out) from=12550n to=12830n
.meas tran out_ladder_low_75 min v(out) from=12850n to=13130n
.meas tran out_ladder_low_80 min v(out) from=13150n to=13430n
.meas tran out_ladder_low_85 min v(out) from=13450n to=13730n
.meas tran out_ladder_low_90 min v(out) from=13750n to=14030n
.meas tran out_ladder_low_95 min v(out) from=14050n to=14330n
.meas tran out_ladder_low_100 min v(out) from=14350n to=14630n
.meas tran out_ladder_low_105 min v(out) from=14650n to=14930n
.meas tran out_ladder_low_110 min v(out) from=14950n to=15230n
.meas tran out_ladder_low_115 min v(out) from=15250n to=15530n
.meas tran out_ladder_low_120 min v(out) from=15550n to=15830n
.meas tran width_ladder_low_30 param='out_ladder_low_30 < vdd/2 ? 30 : 1000'
.meas tran width_ladder_low_35 param='out_ladder_low_35 < vdd/2 ? 35 : 1000'
.meas tran width_ladder_low_40 param='out_ladder_low_40 < vdd/2 ? 40 : 1000'
.meas tran width_ladder_low_45 param='out_ladder_low_45 < vdd/2 ? 45 : 1000'
.meas tran width_ladder_low_50 param='out_ladder_low_50 < vdd/2 ? 50 : 1000'
.meas tran width_ladder_low_55 param='out_ladder_low_55 < vdd/2 ? 55 : 1000'
.meas tran width_ladder_low_60 param='out_ladder_low_60 < vdd/2 ? 60 : 1000'
.meas tran width_ladder_low_65 param='out_ladder_low_65 < vdd/2 ? 65 : 1000'
.meas tran width_ladder_low_70 param='out_ladder_low_70 < vdd/2 ? 70 : 1000'
.meas tran width_ladder_low_75 param='out_ladder_low_75 < vdd/2 ? 75 : 1000'
.meas tran width_ladder_low_80 param='out_ladder_low_80 < vdd/2 ? 80 : 1000'
.meas tran width_ladder_low_85 param='out_ladder_low_85 < vdd/2 ? 85 : 1000'
.meas tran width_ladder_low_90 param='out_ladder_low_90 < vdd/2 ? 90 : 1000'
.meas tran width_ladder_low_95 param='out_ladder_low_95 < vdd/2 ? 95 : 1000'
.meas tran width_ladder_low_100 param='out_ladder_low_100 < vdd/2 ? 100 : 1000'
.meas tran width_ladder_low_105 param='out_ladder_low_105 < vdd/2 ? 105 : 1000'
.meas tran width_ladder_low_110 param='out_ladder_low_110 < vdd/2 ? 110 : 1000'
.meas tran width_ladder_low_115 param='out_ladder_low_115 < vdd/2 ? 115 : 1000'
.meas tran width_ladder_low_120 param='out_ladder_low_120 < vdd/2 ? 120 : 1000'
.meas tran shortest_low param='min(width_ladder_low_30, min(width_ladder_low_35, min(width_ladder_low_40, min(width_ladder_low_45, min(width_ladder_low_50, min(width_ladder_low_55, min(width_ladder_low_60, min(width_ladder_low_65, min(width_ladder_low_70, min(width_ladder_low_75, min(width_ladder_low_80, min(width_ladder_low_85, min(width_ladder_low_90, min(width_ladder_low_95, min(width_ladder_low_100, min(width_ladder_low_105, min(width_ladder_low_110, min(width_ladder_low_115, width_ladder_low_120))))))))))))))))))'
* -1 when no width in the ladder passed
.meas tran reject_edge_low_ns param='shortest_low > 999 ? -1 : shortest_low'

* edge delays of a 300 ns pulse, taken as the area between IN and OUT
* over vdd, which still reads on a dead output where a crossing would fail
.meas tran lag_in_rise integ v(in) from=380n to=600n
.meas tran lag_out_rise integ v(out) from=380n to=600n
.meas tran delay_rise_ns param='(lag_in_rise - lag_out_rise) / vdd * 1e9'
.meas tran lag_in_fall integ v(in) from=680n to=900n
.meas tran lag_out_fall integ v(out) from=680n to=900n
.meas tran delay_fall_ns param='(lag_out_fall - lag_in_fall) / vdd * 1e9'
* both timers' delays under one name, so that one row holds each of them
.meas tran hold_time_ns param='delay_rise_ns'
.meas tran hold_time_ns param='delay_fall_ns'

* mean current of the timer over the run
.meas tran idd_hold avg i(vhold) from=0 to=15850n
.meas tran idd_hold_ua param='-idd_hold * 1e6'

.end
