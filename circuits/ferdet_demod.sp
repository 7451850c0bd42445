.subckt ferdet_demod_inv Y A VDD VSS length=0.13u
* minimum width, every load here is a few gates
xn Y A VSS VSS sg13_lv_nmos w=0.15u l={length}
* twice the nmos width for roughly equal edges
xp Y A VDD VDD sg13_lv_pmos w=0.3u l={length}
.ends ferdet_demod_inv

.subckt ferdet_demod_nand Y A B VDD VSS
* stacked pair at twice the inverter width
xna Y A MID VSS sg13_lv_nmos w=0.3u l=0.13u
* stacked pair at twice the inverter width
xnb MID B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* parallel pull-up, same width as the inverter
xpa Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* parallel pull-up, same width as the inverter
xpb Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xwire MID VSS cparasitic c=0.5f
.ends ferdet_demod_nand

.subckt ferdet_demod_nor Y A B VDD VSS
* input A sets the latch and stays short. input B closes the latch's loop, and is 0.5 um long,
* because at 0.13 um a time step across the strobe let Newton throw QB far past the rails
* parallel pull-down, same width as the inverter
xna Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* keeper pull-down of the loop
xnb Y B VSS VSS sg13_lv_nmos w=0.15u l=0.5u
* stacked pull-up at twice the inverter width
xpa MID A VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* twice as wide as xpa, so the longer device still lets the stack pull up within the strobe
xpb Y B MID VDD sg13_lv_pmos w=1.2u l=0.5u
xwire MID VSS cparasitic c=0.5f
.ends ferdet_demod_nor

.subckt ferdet_demod_pass A Y N P VDD VSS length=0.13u
* minimum width, it only moves a gate load
xn A N Y VSS sg13_lv_nmos w=0.15u l={length}
* minimum width, it only moves a gate load
xp A P Y VDD sg13_lv_pmos w=0.15u l={length}
.ends ferdet_demod_pass

.subckt ferdet_demod_delay Y A VDD VSS side=3u
* long channel starves the edge into the mim load for a few ns
xn Y A VSS VSS sg13_lv_nmos w=0.15u l=3u
* four times the nmos width matches rise and fall
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=3u
* 3u square gives about 3 ns at tt, 4.5u about 4.5 ns
xc Y VSS cap_cmim w={side} l={side}
.ends ferdet_demod_delay

.subckt ferdet_demod VDD VSS EN ENV NB PB DATA CLK

* start-up hold
* an NB copy empties READYC once the bias runs, so the hold follows the bias's start and the
* detector sinks' I/C. EN low holds READYC at VDD, where the copy draws nothing
* one finger of the detector's sinks, which it tracks over corners better than a narrow copy
xholdsink READYC NB VSS VSS sg13_lv_nmos w=2u l=2u
* about 220 fF, for a hold of 1.4 us at tt and 2.2 us at slow from EN, before the frame at 2.8 us.
* it hangs from VDD, so READYC rises with the supply on a power-up with EN strapped high and the
* hold runs in full there too
xholdc VDD READYC cap_cmim w=12u l=12u
xholdreset READYC EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* long first stage, its input falls over about a microsecond
xhold1 HOLDEND READYC VDD VSS ferdet_demod_inv length=2u
xhold2 DONEB HOLDEND VDD VSS ferdet_demod_inv

* ready latch, open while ENV is low
* READY follows the hold only while ENV is low, so a hold that ends during a burst waits for
* its gap. The loop is 1 um long, since its flip has no timing to meet
xenvn ENVN ENV VDD VSS ferdet_demod_inv
xreadyin DONEB READYLB ENVN ENV VDD VSS ferdet_demod_pass length=1u
xready READY READYLB VDD VSS ferdet_demod_inv length=1u
xreadyk READYK READY VDD VSS ferdet_demod_inv length=1u
xreadykeep READYK READYLB ENV ENVN VDD VSS ferdet_demod_pass length=1u
* holds READY low until the hold ends, and after EN falls, so the loop has a single state then.
* a simulator retry once flipped the bare loop while ENV was high
xreadyclear READY DONEB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* enable and input buffer
xenb ENB EN VDD VSS ferdet_demod_inv

* ENV gate, a nand of READY and ENV with ENV next to VSS, so every burst empties its stacked node
xenvbna ENVB READY ENVMID VSS sg13_lv_nmos w=0.3u l=0.13u
xenvbnb ENVMID ENV VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xenvbpa ENVB READY VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xenvbpb ENVB ENV VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* holds the stacked node at VSS while READY is low. an operating point could leave it charged
* between the two off devices, and ENV's first rise then diverged in ngspice
xenvbhold ENVMID READYK VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xwenvmid ENVMID VSS cparasitic c=0.5f
xenvp ENVP ENVB VDD VSS ferdet_demod_inv

* edge delays
* D1 sets the latch strobe, D2 the reset width, about 3.8 and 4.6 ns at tt
xd1x D1X ENVP VDD VSS ferdet_demod_delay
xd1 D1 D1X VDD VSS ferdet_demod_inv
xd1b D1B D1 VDD VSS ferdet_demod_inv
xd2x D2X D1 VDD VSS ferdet_demod_delay side=4.5u
xd2 D2 D2X VDD VSS ferdet_demod_inv
xd2b D2B D2 VDD VSS ferdet_demod_inv

* latch strobe, from ENV rising to D1 rising
* in each pulse gate the input that starts the pulse sits next to VSS, so the stacked node is
* empty whenever both devices are off
xfire FIREB D1B ENVP VDD VSS ferdet_demod_nand

* reset pulses
* RST1 and RST2 both start one D1 delay after their ENV edge and last one D2 delay, so C1 and C2
* lose the same charge and the reset-width offset cancels. EN low holds both capacitors at VSS.
xrise RISEB D2B D1 VDD VSS ferdet_demod_nand
xrst1 RST1 RISEB EN VDD VSS ferdet_demod_nand
xfall FALLB D2 D1B VDD VSS ferdet_demod_nand
xrst2 RST2 FALLB EN VDD VSS ferdet_demod_nand

* steering, both switches open while EN is low
* ENVP is low until READY, so S1B needs no EN input
xs1b S1B ENVP VDD VSS ferdet_demod_inv
xs2b S2B ENVB EN VDD VSS ferdet_demod_nand

* i_demod source
* 1.6 times the 100 nA unit on PB gives 160 nA
xsrc SRC PB VDD VDD sg13_lv_pmos w=1.6u l=2u
* holds SRC at VDD while EN is low
xsrcoff SRC EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* wide enough to drop only a few mV at 160 nA
xsw1 V1 S1B SRC VDD sg13_lv_pmos w=0.5u l=0.13u
* same as the C1 switch so the injected charge matches
xsw2 V2 S2B SRC VDD sg13_lv_pmos w=0.5u l=0.13u

* c1 and c2, 12 and 11 equal units for a decision at 52.2 % of the bit, the middle of the read
* shares that the pulse-width testbench measured over corners and carriers (61.2 % lowest for a
* '1' at fast and 220 mV, 43.0 % highest for a '0' at slow and 600 mV)
* unit of about 22 fF, perimeter included, so the ratio holds over the cap corner and both
* capacitors keep the total of the earlier 10:9 array
xc1u0 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u1 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u2 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u3 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u4 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u5 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u6 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u7 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u8 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u9 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u10 V1 VSS cap_cmim w=3.8u l=3.8u
xc1u11 V1 VSS cap_cmim w=3.8u l=3.8u
xc2u0 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u1 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u2 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u3 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u4 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u5 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u6 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u7 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u8 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u9 V2 VSS cap_cmim w=3.8u l=3.8u
xc2u10 V2 VSS cap_cmim w=3.8u l=3.8u
* estimated wire load, routed alike
xw1 V1 VSS cparasitic c=2f
xw2 V2 VSS cparasitic c=2f

* capacitor resets
* 1u discharges 250 fF within a fraction of the reset pulse
xr1 V1 RST1 VSS VSS sg13_lv_nmos w=1u l=0.13u
* matches the C1 reset
xr2 V2 RST2 VSS VSS sg13_lv_nmos w=1u l=0.13u

* latch, pmos input strongarm
* wide tail so the pair, not the switch, sets the current
xtail TAIL FIREB VDD VDD sg13_lv_pmos w=1u l=0.13u
* 1 um2 keeps the offset to a few mV, a few ns of high time at slow
* well on TAIL so the pair still conducts with inputs near 0.8 V at 1.08 V
xin1 X1 V1 TAIL TAIL sg13_lv_pmos w=1u l=1u
* matches xin1
xin2 X2 V2 TAIL TAIL sg13_lv_pmos w=1u l=1u
* cross-coupled pair, small for low switched charge
xcp1 VOTE0 VOTE1 X1 VDD sg13_lv_pmos w=0.5u l=0.13u
* matches xcp1
xcp2 VOTE1 VOTE0 X2 VDD sg13_lv_pmos w=0.5u l=0.13u
* cross-coupled pair, small for low switched charge
xcn1 VOTE0 VOTE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* matches xcn1
xcn2 VOTE1 VOTE0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* minimum reset switches
xrx1 X1 FIREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum reset switches
xrx2 X2 FIREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum reset switches
xro1 VOTE0 FIREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u
* minimum reset switches
xro2 VOTE1 FIREB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* decision latch, q high for a '1'
xq Q VOTE0 QB VDD VSS ferdet_demod_nor
xqb QB VOTE1 Q VDD VSS ferdet_demod_nor
* EN low clears the latch, which would otherwise rest in either state
xqreset Q ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output register on ENV falling
xma Q MA ENVP ENVB VDD VSS ferdet_demod_pass
xmb MB MA VDD VSS ferdet_demod_inv
xmf MF MB VDD VSS ferdet_demod_inv
xmk MF MA ENVB ENVP VDD VSS ferdet_demod_pass
xsa MB SA ENVB ENVP VDD VSS ferdet_demod_pass
xsb SB SA VDD VSS ferdet_demod_inv
xsf SF SB VDD VSS ferdet_demod_inv
xsk SF SA ENVP ENVB VDD VSS ferdet_demod_pass
* EN low clears the master and, through the open slave, SA, so DATA rests low
xmareset MA ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* outputs, low while EN is low through the register reset and READY
xdata DATA SA VDD VSS ferdet_demod_inv
xclk CLK ENVB VDD VSS ferdet_demod_inv
* estimated wire load to the next block
xwd DATA VSS cparasitic c=2f
* wire loads on the internal nets
xwenb ENB VSS cparasitic c=1f
xwenvb ENVB VSS cparasitic c=1f
xwenvp ENVP VSS cparasitic c=1f
xwholdend HOLDEND VSS cparasitic c=1f
xwdoneb DONEB VSS cparasitic c=1f
xwenvn ENVN VSS cparasitic c=1f
xwreadylb READYLB VSS cparasitic c=1f
xwreadyk READYK VSS cparasitic c=1f
xwready READY VSS cparasitic c=1f
xwd1 D1 VSS cparasitic c=1f
xwd1b D1B VSS cparasitic c=1f
xwd2 D2 VSS cparasitic c=1f
xwd2b D2B VSS cparasitic c=1f
xwriseb RISEB VSS cparasitic c=1f
xwfallb FALLB VSS cparasitic c=1f
xwrst1 RST1 VSS cparasitic c=1f
xwrst2 RST2 VSS cparasitic c=1f
xws1b S1B VSS cparasitic c=1f
xws2b S2B VSS cparasitic c=1f
xwsrc SRC VSS cparasitic c=1f
* latch nodes and strobe
xwfireb FIREB VSS cparasitic c=2f
xwtail TAIL VSS cparasitic c=1f
xwx1 X1 VSS cparasitic c=1f
xwx2 X2 VSS cparasitic c=1f
xwvote0 VOTE0 VSS cparasitic c=1f
xwvote1 VOTE1 VSS cparasitic c=1f
xwq Q VSS cparasitic c=1f
xwqb QB VSS cparasitic c=1f
xwma MA VSS cparasitic c=1f
xwmb MB VSS cparasitic c=1f
xwmf MF VSS cparasitic c=1f
xwsa SA VSS cparasitic c=1f
xwsb SB VSS cparasitic c=1f
xwsf SF VSS cparasitic c=1f
* estimated wire load to the next block
xwc CLK VSS cparasitic c=2f

.ends ferdet_demod
