* umbrx LNA stability factor
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vloip loip_src 0 0
vloin loin_src 0 0
vloqp loqp_src 0 0
vloqn loqn_src 0 0

* open ports driven by differential test currents; the source stays unconnected
i1p 0 portp dc 0 ac 1
i1n portn 0 dc 0 ac 1
i2p 0 xdut.lnap dc 0 ac 0
i2n xdut.lnan 0 dc 0 ac 0

.control
set num_threads=1
let mu_all = vector(3)
let index = 0
foreach bond 1.08e-9 1.2e-9 1.32e-9
alterparam lbond = $bond
reset
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"
alter i1p ac=1
alter i1n ac=1
alter i2p ac=0
alter i2n ac=0

* Z parameters of the differential two-port, port 1 at the package input
ac dec 20 10e6 20e9
let z11 = v(portp) - v(portn)
let z21 = v(xdut.lnap) - v(xdut.lnan)
set first = $curplot
alter i1p ac=0
alter i1n ac=0
alter i2p ac=1
alter i2n ac=1
ac dec 20 10e6 20e9
let z12 = v(portp) - v(portn)
let z22 = v(xdut.lnap) - v(xdut.lnan)

* S parameters in 100 ohm and the stability factor mu
let n11 = {$first}.z11/100
let n21 = {$first}.z21/100
let n12 = z12/100
let n22 = z22/100
let dz = (n11 + 1)*(n22 + 1) - n12*n21
let s11 = ((n11 - 1)*(n22 + 1) - n12*n21)/dz
let s12 = 2*n12/dz
let s21 = 2*n21/dz
let s22 = ((n11 + 1)*(n22 - 1) - n12*n21)/dz
let ds = s11*s22 - s12*s21
let cre = real(s11)*real(ds) + imag(s11)*imag(ds)
let cim = real(s11)*imag(ds) - imag(s11)*real(ds)
let mu = (1 - mag(s11)^2)/(sqrt((real(s22) - cre)^2 + (imag(s22) - cim)^2) + mag(s12*s21))
let mu_bond = vecmin(mu)
echo "lbond $bond: mu_min $&mu_bond"
let mu_all[index] = mu_bond
let index = index + 1
destroy all
end
let mu_min = vecmin(mu_all)
echo "mu_min = $&mu_min"
.endc
.end
