* umbrx model block run: I/Q balance of the mixer and buffers
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* One tone at 50 MHz IF driven as a current into the LNA outputs, as in the
* mixer run, at twice its level. The 250 MHz tone is left out because it
* shifts the I/Q phase read at 50 MHz by about 0.1 degree.
.param flo=4492.8e6 idrive=80u
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 0
vsrcn srcn 0 0
idrivep 0 xdut.lnap sin(0 {idrive} {flo+50e6} 0 0 90)
idriven 0 xdut.lnan sin(0 {idrive} {flo+50e6} 0 0 270)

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

* 60 ns to settle, then one period of the IF. Mismatch leaves offsets of about
* 10 mV at the outputs, which drift for 100 ns as the AC-coupled bias lines
* settle, so the measurement removes a slow drift. Against 10 ps, a 20 ps step
* moves a sample's I/Q errors by less than 0.001 dB and 0.002 degree.
tran 2p 80n 0 20p
let lna = v(xdut.lnap) - v(xdut.lnan)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
set wr_singlescale
set wr_vecnames
wrdata iq.txt lna bbi bbq
.endc
.end
