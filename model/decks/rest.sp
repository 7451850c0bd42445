ferdet model, detector pair at rest
* the threshold testbench's blocks without carrier

* each block draws its supply, and the RF current that the tank would carry from VDD, through
* its own ammeter
vsupply vdd 0 {vdd}
venable en 0 {vdd}
rtrim1 trim1 0 1k
vbias vdd vddbias 0
xbias vddbias 0 en vdd trim1 nb pb ferdet_bias
vdet vdd vdddet 0
vdetrf rf rfdet 0
xdet vdddet 0 rfdet nb vs vr ferdet_detector
vrel vdd vddrel 0
vrelrf rf rfrel 0
xrel vddrel 0 en rfrel nb pb vs vr ferdet_release
vcmp vdd vddcmp 0
xcmp vddcmp 0 en vs vr nb pb comp ferdet_comparator
vhold vdd vddhold 0
xhold vddhold 0 comp nb pb env ferdet_hold
xload envload env vdd 0 sg13g2_inv_1

vrfdc rfsource 0 {vdd}
rrf rfsource rf 200

* ac probe current into VS, for its capacitance
iprobe 0 vs dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vs_rest = v(vs)
let vr_rest = v(vr)
print vs_rest vr_rest

* supply current of each block at rest, from a transient so that a wrong operating point shows
tran 5n 1u
meas tran bias_a avg i(vbias) from=0.5u to=1u
meas tran detector_vdd_a avg i(vdet) from=0.5u to=1u
meas tran detector_rf_a avg i(vdetrf) from=0.5u to=1u
meas tran release_vdd_a avg i(vrel) from=0.5u to=1u
meas tran release_rf_a avg i(vrelrf) from=0.5u to=1u
meas tran comparator_a avg i(vcmp) from=0.5u to=1u
meas tran hold_a avg i(vhold) from=0.5u to=1u
let bias_current = bias_a
let detector_current = detector_vdd_a + detector_rf_a
let release_current = release_vdd_a + release_rf_a
let comparator_current = comparator_a
let hold_current = hold_a
print bias_current detector_current release_current comparator_current hold_current

* capacitance at VS and from RF onto VS, at 100 MHz where the diode's conductance is small
alter iprobe acmag = 1
ac lin 1 100meg 100meg
let node_c = imag(1/v(vs))/(2*pi*100e6)
print node_c
alter iprobe acmag = 0
alter vrfdc acmag = 1
ac lin 1 100meg 100meg
let coupling = real(v(vs))
print coupling

* noise of VR - VS at rest, at the output; the input source is only a reference
noise v(vr,vs) vrfdc dec 20 1k 10g
setplot previous
wrdata detector_noise.txt onoise_spectrum
.endc
.end
