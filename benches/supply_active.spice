* umbrx active supply current
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

.param flo=4492.8e6
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 0
vsrcn srcn 0 0
vloip loip_src 0 sin(0 0.25 {flo} 0 0 90)
vloin loin_src 0 sin(0 0.25 {flo} 0 0 270)
vloqp loqp_src 0 sin(0 0.25 {flo} 0 0 180)
vloqn loqn_src 0 sin(0 0.25 {flo} 0 0 0)

.save i(vsupply) i(vbias) i(vlna) i(vmix) i(vbb) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* Average over the last 45 LO periods, after 50 ns in which the LO coupling
* (5 kohm, 2 pF) settles, because it lifts the output common mode while it charges
tran 5p 60.02n 0 10p
let window_start = 60.02e-9 - 45/4492.8e6
meas tran idd avg i(vsupply) from=window_start to=60.02e-9
meas tran idd_bias avg i(vbias) from=window_start to=60.02e-9
meas tran idd_lna avg i(vlna) from=window_start to=60.02e-9
meas tran idd_mix avg i(vmix) from=window_start to=60.02e-9
meas tran idd_bb avg i(vbb) from=window_start to=60.02e-9
let bb_cm = (v(bbip) + v(bbin) + v(bbqp) + v(bbqn))/4
meas tran bb_cm_mean avg bb_cm from=window_start to=60.02e-9
let bb_cm_v = bb_cm_mean
let idd_ma = -idd*1e3
let bias_ma = idd_bias*1e3
let lna_ma = idd_lna*1e3
let mix_ma = idd_mix*1e3
let bb_ma = idd_bb*1e3
echo "idd_ma = $&idd_ma"
echo "idd_bias_ma = $&bias_ma"
echo "idd_lna_ma = $&lna_ma"
echo "idd_mix_ma = $&mix_ma"
echo "idd_bb_ma = $&bb_ma"
echo "bb_cm_v = $&bb_cm_v"
.endc
.end
