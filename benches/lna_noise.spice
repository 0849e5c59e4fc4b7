* umbrx LNA noise figure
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
option sparse

* check the bias came up
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* noise at the LNA output, referred to the port
noise v(xdut.lnap, xdut.lnan) vsrcp lin 13 4.2e9 4.8e9 1
setplot noise1
let kt0 = 4*1.380649e-23*290
let nf_db = 10*log10(1 + inoise_spectrum^2/(kt0*100))
let nf_max_db = vecmax(nf_db)
echo "nf_max_db = $&nf_max_db"
print frequency nf_db
set filetype=ascii
write noise.raw
.endc
.end
