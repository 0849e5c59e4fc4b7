* umbrx model block run: LNA about the carrier
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* LNA loaded by the mixer's input, LO static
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

* port to LNA output from LO - 250 MHz to LO + 250 MHz
ac lin 11 4242.8e6 4742.8e6
let lna = (v(xdut.lnap) - v(xdut.lnan))/(v(portp) - v(portn))
let port = v(portp) - v(portn)
let lna_re = real(lna)
let lna_im = imag(lna)
let port_re = real(port)
let port_im = imag(port)
set wr_singlescale
set wr_vecnames
wrdata lna.txt lna_re lna_im port_re port_im
.endc
.end
