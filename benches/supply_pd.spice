* umbrx power-down supply current
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* en_bias stays low, en_rf is low for 200 ns and then high
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 0
ven_rf en_rf_drv 0 pwl(0 0 200n 0 200.1n {vdd})
vsrcp srcp 0 0
vsrcn srcn 0 0
vloip loip_src 0 0
vloin loin_src 0 0
vloqp loqp_src 0 0
vloqn loqn_src 0 0

.save i(vsupply) i(vbias) i(vlna) i(vmix) i(vbb)

.control
set num_threads=1

* Take the current from a transient, because a failed operating point would
* quietly hand over a transient one
tran 0.1n 400n 0 1n

* en_rf low, the last 100 ns before it rises
meas tran low_total avg i(vsupply) from=100n to=200n
meas tran low_bias avg i(vbias) from=100n to=200n
meas tran low_lna avg i(vlna) from=100n to=200n
meas tran low_mix avg i(vmix) from=100n to=200n
meas tran low_bb avg i(vbb) from=100n to=200n

* en_rf high, 100 ns after it rose
meas tran high_total avg i(vsupply) from=300n to=400n
meas tran high_bias avg i(vbias) from=300n to=400n
meas tran high_lna avg i(vlna) from=300n to=400n
meas tran high_mix avg i(vmix) from=300n to=400n
meas tran high_bb avg i(vbb) from=300n to=400n

* report each state and the larger total
let idd_rf_low_ua = -low_total*1e6
let idd_bias_rf_low_ua = low_bias*1e6
let idd_lna_rf_low_ua = low_lna*1e6
let idd_mix_rf_low_ua = low_mix*1e6
let idd_bb_rf_low_ua = low_bb*1e6
let idd_rf_high_ua = -high_total*1e6
let idd_bias_rf_high_ua = high_bias*1e6
let idd_lna_rf_high_ua = high_lna*1e6
let idd_mix_rf_high_ua = high_mix*1e6
let idd_bb_rf_high_ua = high_bb*1e6
let states = vector(2)
let states[0] = idd_rf_low_ua
let states[1] = idd_rf_high_ua
let idd_ua = vecmax(states)
echo "idd_rf_low_ua = $&idd_rf_low_ua"
echo "idd_bias_rf_low_ua = $&idd_bias_rf_low_ua"
echo "idd_lna_rf_low_ua = $&idd_lna_rf_low_ua"
echo "idd_mix_rf_low_ua = $&idd_mix_rf_low_ua"
echo "idd_bb_rf_low_ua = $&idd_bb_rf_low_ua"
echo "idd_rf_high_ua = $&idd_rf_high_ua"
echo "idd_bias_rf_high_ua = $&idd_bias_rf_high_ua"
echo "idd_lna_rf_high_ua = $&idd_lna_rf_high_ua"
echo "idd_mix_rf_high_ua = $&idd_mix_rf_high_ua"
echo "idd_bb_rf_high_ua = $&idd_bb_rf_high_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
