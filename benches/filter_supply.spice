* umbrx filter supply current
.include benches/filter_fixture.spice

* The filter comes from its bench script, as a copy with an ammeter on every
* supply pin of its instances

vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsettle settle_drv 0 0

.save v(bbip) v(bbin)

.control
set num_threads=1
op
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* Take the current from a transient, because a failed operating point would
* quietly hand over a transient one
tran 0.1n 60n 0 0.5n
set filetype=ascii
write supply.raw
.endc
.end
