* umbrx chain at 250 MHz IF
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* LO at channel 3; RF one IF above, so I leads Q
.param flo=4492.8e6 fif=250e6 arf=4m
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 sin(0 {arf/2} {flo+fif} 0 0 90)
vsrcn srcn 0 sin(0 {arf/2} {flo+fif} 0 0 270)

* The Q LO leads the I LO by 90 degrees
vloip loip_src 0 sin(0 0.25 {flo} 0 0 90)
vloin loin_src 0 sin(0 0.25 {flo} 0 0 270)
vloqp loqp_src 0 sin(0 0.25 {flo} 0 0 180)
vloqn loqn_src 0 sin(0 0.25 {flo} 0 0 0)

.save v(portp) v(portn) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* 60 ns for the AC-coupled bias lines to settle, as in chain_if50, then two
* IF periods
tran 2p 68n 0 5p
let rf = v(portp) - v(portn)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
set wr_singlescale
set wr_vecnames
wrdata chain.txt rf bbi bbq
.endc
.end
