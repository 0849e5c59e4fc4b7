* umbrx chain two-tone test
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* Tones at 50 and 60 MHz IF, each of source EMF emf peak
.param flo=4492.8e6 emf=5.03m
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp srcp2 sin(0 {emf/2} {flo+50e6} 0 0 90)
vsrcp2 srcp2 0 sin(0 {emf/2} {flo+60e6} 0 0 90)
vsrcn srcn srcn2 sin(0 {emf/2} {flo+50e6} 0 0 270)
vsrcn2 srcn2 0 sin(0 {emf/2} {flo+60e6} 0 0 270)

* The Q LO leads the I LO by 90 degrees. Every LO line starts at zero and
* reaches its full swing after 2 ns. A sine that starts at its peak leaves the
* 2 pF coupling capacitors charged off their mean, and the I outputs then
* settle with a 10 ns time constant, which reads as a third-order product.
.param alo=0.25
bloip loip_src 0 v = {alo}*min(time/2e-9, 1)*cos(2*pi*{flo}*time)
bloin loin_src 0 v = -{alo}*min(time/2e-9, 1)*cos(2*pi*{flo}*time)
bloqp loqp_src 0 v = -{alo}*min(time/2e-9, 1)*sin(2*pi*{flo}*time)
bloqn loqn_src 0 v = {alo}*min(time/2e-9, 1)*sin(2*pi*{flo}*time)

.save v(portp) v(portn) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* -45 and -35 dBm of available power in each tone, 10 dB and more below
* compression. make iip3 sets two_tone_levels in the start-up file for its sweep.
if $?two_tone_levels = 0
set two_tone_levels = ( "5.03e-3" "15.9e-3" )
end
foreach level $two_tone_levels
alterparam emf = $level
reset
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* 60 ns to settle, then one period of the tone spacing. The AC-coupled bias
* lines still move after 20 ns, and their tail reads as a third-order product.
tran 2p 160n 0 5p
let rf = v(portp) - v(portn)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
wrdata two_tone_{$level}.txt rf bbi bbq
end
.endc
.end
