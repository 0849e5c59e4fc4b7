* umbrx blocker desensitisation
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* LO at channel 3; RF one IF above, so I leads Q
.param flo=4492.8e6 fif=50e6 arf=4m
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp blkp sin(0 {arf/2} {flo+fif} 0 0 90)
vsrcn srcn blkn sin(0 {arf/2} {flo+fif} 0 0 270)

* WLAN blocker in series with the signal, off in the reference run. The blocker
* runs set ablk to 28.28 mV, which is -30 dBm available from the 100 ohm source.
.param fblk=5192.8e6 ablk=0
vblkp blkp 0 sin(0 {ablk/2} {fblk} 0 0 90)
vblkn blkn 0 sin(0 {ablk/2} {fblk} 0 0 270)

* The Q LO leads the I LO by 90 degrees. Every LO line starts at zero and
* reaches its full swing after 2 ns, as in chain_two_tone.
.param alo=0.25
bloip loip_src 0 v = {alo}*min(time/2e-9, 1)*cos(2*pi*{flo}*time)
bloin loin_src 0 v = -{alo}*min(time/2e-9, 1)*cos(2*pi*{flo}*time)
bloqp loqp_src 0 v = -{alo}*min(time/2e-9, 1)*sin(2*pi*{flo}*time)
bloqn loqn_src 0 v = {alo}*min(time/2e-9, 1)*sin(2*pi*{flo}*time)

.save v(portp) v(portn) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Print the bias and the lower DC switch current of the F nodes. Each is the
* folding source's current less the gm pair's, and the PMOS id reads positive
* from source to drain in this ngspice.
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"
let isw_p = @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
let isw_n = @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]
let isw_op_ma = 1e3*(isw_p lt isw_n ? isw_p : isw_n)
echo "isw_op_ma = $&isw_op_ma"

* Run without the blocker, 60 ns to settle and then two IF periods
tran 2p 100n 0 5p
let rf = v(portp) - v(portn)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
wrdata reference.txt rf bbi bbq

* Run each blocker and keep the least switch current of either F node after
* settling. The blocker's products at baseband (700 and 1300 MHz) make whole
* numbers of cycles in the 40 ns window (28 and 52), so the measurement at
* 50 MHz does not see them.
set isw_low = 1e9
alterparam ablk = 28.28m
foreach frequency 5192.8e6 5792.8e6
alterparam fblk = $frequency
reset
tran 2p 100n 0 5p
let rf = v(portp) - v(portn)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
wrdata blocker_{$frequency}.txt rf bbi bbq
let isw_p = @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
let isw_n = @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]
meas tran isw_p_min min isw_p from=60n to=100n
meas tran isw_n_min min isw_n from=60n to=100n
let isw_ma = 1e3*(isw_p_min lt isw_n_min ? isw_p_min : isw_n_min)
if isw_ma lt $isw_low
set isw_low = "$&isw_ma"
end
end
echo "isw_min_ma = $isw_low"
.endc
.end
