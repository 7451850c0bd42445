* written by benches/channel.py: reader, coupled coils and tank, and the supply with its ripple
.param tuning_c=7.91572e-11
.param drive_per_volt=6.34472

* supply through a real source impedance, from supply_initial at t=0 to vdd at supply_ramp. the
* frame benches start at 0 V, so the run starts from the trivial operating point
vsupply sup0 0 pwl(0 {supply_initial} {supply_ramp} {vdd})
vsquare square 0 pulse(-0.5 0.5 {ripple_start-0.5n} 1n 1n 24n 50n)
bripple sup1 sup0 v={ripple_mvpp*1e-3}*v(square)*(time>{ripple_start})*(time<{ripple_start+20u})
rsupply sup1 sup2 10
lsupply sup2 vdd 1n
* loss of the 1 nH feed above a few hundred MHz, and its pad capacitance; the 3 ohm changes
* nothing at the 20 MHz ripple, where the 1 nH is 0.13 ohm
rsupplyloss sup2 vdd 3
cpad sup2 0 300f

* reader: series-tuned primary from a 25 ohm source
bdrive drive 0 v={drive_per_volt*carrier_mv*1e-3}*v(env)*sin(2.5132741e+08*time)
rsource drive pri1 25
cprimary pri1 pri2 {tuning_c}
lprimary pri2 pri3 2e-07
rprimary pri3 0 0.6886
kcoupling lprimary lsecondary 0.02

* secondary coil, tank and harvester across RF and VDD
lsecondary rf sec1 2e-07
rsecondary sec1 vdd 0.6886
ctank rf vdd {tuning_c}
rharvester rf vdd 215
