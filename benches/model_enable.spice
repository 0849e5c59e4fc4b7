* umbrx model block run: enable step with the LO static
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* Power-down to 20 ns, en_bias from 20 ns, en_rf from 270 ns (twelve clock
* cycles later, as the sequencer's default count), settled by 1 us
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 pwl(0 0 20n 0 20.1n {vdd})
ven_rf en_rf_drv 0 pwl(0 0 270n 0 270.1n {vdd})
vsrcp srcp 0 0
vsrcn srcn 0 0
vloip loip_src 0 0
vloin loin_src 0 0
vloqp loqp_src 0 0
vloqn loqn_src 0 0

.save i(vsupply) i(vbias) i(vlna) i(vmix) i(vbb) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
tran 0.2n 1u 0 1n
let idd = -i(vsupply)
let bias = i(vbias)
let lna = i(vlna)
let mix = i(vmix)
let bb = i(vbb)
let bb_cm = (v(bbip) + v(bbin) + v(bbqp) + v(bbqn))/4
set wr_singlescale
set wr_vecnames
wrdata enable.txt idd bias lna mix bb bb_cm
.endc
.end
