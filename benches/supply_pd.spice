* umbrx power-down supply current
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 0
ven_rf en_rf_drv 0 0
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
tran 0.1n 200n 0 1n
meas tran idd avg i(vsupply) from=100n to=200n
meas tran idd_bias avg i(vbias) from=100n to=200n
meas tran idd_lna avg i(vlna) from=100n to=200n
meas tran idd_mix avg i(vmix) from=100n to=200n
meas tran idd_bb avg i(vbb) from=100n to=200n
let idd_ua = -idd*1e6
let bias_ua = idd_bias*1e6
let lna_ua = idd_lna*1e6
let mix_ua = idd_mix*1e6
let bb_ua = idd_bb*1e6
echo "idd_ua = $&idd_ua"
echo "idd_bias_ua = $&bias_ua"
echo "idd_lna_ua = $&lna_ua"
echo "idd_mix_ua = $&mix_ua"
echo "idd_bb_ua = $&bb_ua"
.endc
.end
