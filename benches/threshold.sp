ferdet threshold
.param carrier_mv=100 trim0=1 trim1=0

vsupply vdd 0 {vdd}
venable en 0 {vdd}
* trim code, each pin through 1k to the supply node or to ground
etrim0 trim0_rail 0 vdd 0 {trim0}
rtrim0 trim0_rail trim0 1k
etrim1 trim1_rail 0 vdd 0 {trim1}
rtrim1 trim1_rail trim1 1k
xbias vdd 0 en trim0 trim1 nb pb ferdet_bias
xdet vdd 0 rf nb vs vr ferdet_detector
xrel vdd 0 en rf nb pb vs vr ferdet_release
xcmp vdd 0 en vs vr nb pb comp ferdet_comparator
xhold vdd 0 comp nb pb env ferdet_hold
xload envload env vdd 0 sg13g2_inv_1

* carrier step from a 200 ohm source, on from 50 ns with 2 ns edges
vrfdc rfdc 0 {vdd}
venvelope step 0 pwl(0 0 50n 0 52n 1)
bcarrier rfsource rfdc v={carrier_mv*1e-3}*v(step)*sin(2*3.14159265*40e6*time)
rrf rfsource rf 200

.save v(env) v(vdd) v(vs) v(vr)

* bisection over settled steps, from rest each time: a step counts as detected
* when ENV stays high over the last 200 ns of a 600 ns run. six halvings of the
* 50 to 210 mV bracket leave 2.5 mV. a bracket end is simulated only when every
* step fell on one side, and a search that ends there without it has no answer.
.control
let low = 50
let high = 210
let seen_any = 0
let missed_any = 0
let steps = 0
while steps < 7
  setplot const
  if steps < 6
    let middle = (low + high)/2
  else
    if seen_any = 0
      let middle = high
    else
      let middle = low
    end
  end
  if steps < 6 or seen_any = 0 or missed_any = 0
    alterparam carrier_mv = $&middle
    reset
    tran 1n 600n
    meas tran env_end min v(env) from=400n to=600n
    let seen = env_end gt 0.5*v(vdd)[0]
    set seen_flag = $&seen
    setplot const
    if $seen_flag
      let seen_any = 1
      if steps < 6
        let high = middle
      end
    else
      let missed_any = 1
      if steps < 6
        let low = middle
      end
    end
  end
  let steps = steps + 1
end
* an answer only when the carrier was both missed and seen
if seen_any = 1
  if missed_any = 1
    let carrier_mv = (low + high)/2
    print carrier_mv
  end
end
.endc
.end
