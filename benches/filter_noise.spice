* umbrx filter noise at node 1
.include spice/filter.spice
.include benches/filter_fixture.spice

vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsettle settle_drv 0 0

* differential switch current into node 1 of the I channel
isignal inin inip dc 0 ac 1

.control
set num_threads=1
option sparse
set wr_singlescale
set wr_vecnames
op
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* transimpedance to the outputs and to node 1 on the noise grid
ac dec 50 1e6 1e9
let output = mag(v(outip) - v(outin))
let node1 = mag(v(inip) - v(inin))
wrdata transfer.txt output node1

* every device's output noise
noise v(outip, outin) isignal dec 50 1e6 1e9 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
