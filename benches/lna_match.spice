* umbrx LNA input match
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 dc 0 ac 0.5
vsrcn srcn 0 dc 0 ac -0.5
vloip loip_src 0 0
vloin loin_src 0 0
vloqp loqp_src 0 0
vloqn loqn_src 0 0

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* differential input impedance at the port
ac lin 13 4.2e9 4.8e9
let zin = (v(portp) - v(portn))/(-i(vsrcp))
let s11_db = db((zin - 100)/(zin + 100))
let s11_max_db = vecmax(s11_db)
let gain_db = db((v(xdut.lnap) - v(xdut.lnan))/(v(portp) - v(portn)))
let gain_min_db = vecmin(gain_db)
echo "s11_max_db = $&s11_max_db"
echo "lna_gain_min_db = $&gain_min_db"
print frequency s11_db gain_db
.endc
.end
