* umbrx bias start-up
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* Each case sets the supply ramp, the en_bias release (negative: en_bias
* follows the supply) and whether the loop is held in its zero state
.param tramp=1u ten=-1 settled=0 zero=0
bsupply vdd 0 v = {vdd}*(settled + (1 - settled)*min(1, time/{tramp}))
ben_bias en_bias_drv 0 v = v(vdd)*min(1, max(0, (time - {ten})/1n))
ven_rf en_rf_drv 0 0
vsrcp srcp 0 0
vsrcn srcn 0 0
vloip loip_src 0 0
vloin loin_src 0 0
vloqp loqp_src 0 0
vloqn loqn_src 0 0

* Bench switches hold the loop in its zero state until 1 ns in the zero-state
* case, with the supply up and en_bias high, then let go
vhold hold 0 pwl(0 {zero} 1n {zero} 1.1n 0)
sholdp xdut.xbias.gp vdd hold 0 hold_switch
sholdn xdut.xbias.gn 0 hold 0 hold_switch
sholds xdut.xbias.gs 0 hold 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.nodeset v(xdut.xbias.gn)=0.8 v(xdut.xbias.gp)=0.6

.save @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* separate settled run, supply and en_bias steady
alterparam settled=1
reset
op
tran 1n 100n
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let iref_ua = mean(iref)*1e6
echo "iref_ua = $&iref_ua"
wrdata final.txt iref
destroy all

* 1 us supply ramp, en_bias tied to the supply
alterparam settled=0
alterparam tramp=1u
reset
tran 1n 3u
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata ramp_1us.txt iref
destroy all

* 100 us supply ramp
alterparam tramp=100u
reset
tran 10n 102u
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata ramp_100us.txt iref
destroy all

* en_bias released 1 us after a 1 us ramp
alterparam tramp=1u
alterparam ten=2u
reset
tran 1n 3u
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata en_release.txt iref
destroy all

* supply up and en_bias high with the loop held in its zero state
alterparam settled=1
alterparam ten=-1
alterparam zero=1
reset
tran 1n 2u
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
wrdata zero_state.txt iref
.endc
.end
