* umbrx model block run: mixer and buffers from the LNA output
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* Two tones, at 50 and 250 MHz IF, are driven as currents into the LNA
* outputs, so the mixer sees the LNA's own output impedance. The RF port
* is terminated and silent.
.param flo=4492.8e6 idrive=40u
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 0
vsrcn srcn 0 0
idrivep 0 xdut.lnap sin(0 {idrive} {flo+50e6} 0 0 90)
idriven 0 xdut.lnan sin(0 {idrive} {flo+50e6} 0 0 270)
idrivep2 0 xdut.lnap sin(0 {idrive} {flo+250e6} 0 0 90)
idriven2 0 xdut.lnan sin(0 {idrive} {flo+250e6} 0 0 270)

* The Q LO leads the I LO by 90 degrees
vloip loip_src 0 sin(0 0.25 {flo} 0 0 90)
vloin loin_src 0 sin(0 0.25 {flo} 0 0 270)
vloqp loqp_src 0 sin(0 0.25 {flo} 0 0 180)
vloqn loqn_src 0 sin(0 0.25 {flo} 0 0 0)

.save v(xdut.lnap) v(xdut.lnan) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* 60 ns to settle, then two periods of the lower IF
tran 2p 100n 0 5p
let lna = v(xdut.lnap) - v(xdut.lnan)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
set wr_singlescale
set wr_vecnames
wrdata mixer.txt lna bbi bbq
.endc
.end
