* umbrx filter two-tone test at node 1
.include spice/filter.spice
.include benches/filter_fixture.spice

* Two tones of switch current into node 1 of the I channel. Peaks of 19.5 and
* 61.7 uA give about 45 and 140 mV differential per tone there, 10 dB apart,
* which is what the chain's two-tone test at -45 and -35 dBm puts on node 1.
.param itone=19.5u
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsettle settle_drv 0 0
itone1 inin inip sin(0 {itone} 50e6)
itone2 inin inip sin(0 {itone} 60e6)

.save v(inip) v(inin) v(outip) v(outin)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* The record starts from the operating point, and the ladder has settled
* well before the window from 40 to 140 ns
tran 100p 140n 0 100p
let node1 = v(inip) - v(inin)
let output = v(outip) - v(outin)
wrdata two_tone_low.txt node1 output
destroy all

alterparam itone=61.7u
reset
tran 100p 140n 0 100p
let node1 = v(inip) - v(inin)
let output = v(outip) - v(outin)
wrdata two_tone_high.txt node1 output
.endc
.end
