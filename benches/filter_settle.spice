* umbrx filter settling from rf_on and power-down leakage
.include benches/filter_fixture.spice

* The filter comes from its bench script, as a copy with an ammeter on every
* supply pin of its instances, so each branch current is judged
.save v(rf_on) v(bbip) v(bbin) v(bbqp) v(bbqn)

* The sequencer raises en_rf 12 clock cycles after en_bias and holds settle
* high for the first 12 cycles (250 ns) of its RF wait. With held=1 both
* enables are high from the start and settle stays low, for the settled run.
.param held=0 tbias=100n trf={tbias + 12/48e6} tsettle={12/48e6}
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 pwl(0 {held*vdd} {tbias} {held*vdd} {tbias + 0.1n} {vdd})
ven_rf en_rf_drv 0 pwl(0 {held*vdd} {trf} {held*vdd} {trf + 0.1n} {vdd})
vsettle settle_drv 0 pwl(0 0 {trf} 0 {trf + 0.1n} {(1 - held)*vdd} {trf + tsettle} {(1 - held)*vdd}
+ {trf + tsettle + 0.1n} 0)

.control
set num_threads=1
set filetype=ascii

* settled run
alterparam held=1
reset
op
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"
tran 0.5n 100n 0 0.5n
write held.raw
destroy all

* power-down, then en_bias, en_rf and settle as the sequencer drives them
alterparam held=0
reset
tran 0.5n 1.1u 0 0.5n
write powerup.raw
.endc
.end
