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

* open ports driven by test currents; the source stays unconnected
i1p 0 portp dc 0 ac 1
i1n portn 0 dc 0 ac 1
i2p 0 xdut.lnap dc 0 ac 0
i2n xdut.lnan 0 dc 0 ac 0

.control
set num_threads=1
let mu_dm = vector(3)
let mu_cm = vector(3)
let index = 0
foreach bond 1.08e-9 1.2e-9 1.32e-9
alterparam lbond = $bond
reset
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* The n-side drives are drawn out of the node, so drive 1 makes the
* differential mode, with the port voltage vp - vn for a 1 A port current,
* and drive -1 the common mode, with the mean voltage for 2 A.
foreach drive 1 -1
if $drive > 0
set sign = -1
set scale = 1
set zref = 100
else
set sign = 1
set scale = 4
set zref = 25
end
alter i1p ac=1
alter i1n ac=$drive
alter i2p ac=0
alter i2n ac=0
ac dec 20 10e6 20e9
let z11 = (v(portp) + $sign*v(portn))/$scale
let z21 = (v(xdut.lnap) + $sign*v(xdut.lnan))/$scale
set first = $curplot
alter i1p ac=0
alter i1n ac=0
alter i2p ac=1
alter i2n ac=$drive
ac dec 20 10e6 20e9
let z12 = (v(portp) + $sign*v(portn))/$scale
let z22 = (v(xdut.lnap) + $sign*v(xdut.lnan))/$scale

* S parameters in 100 ohm (differential) or 25 ohm (common mode)
let n11 = {$first}.z11/$zref
let n21 = {$first}.z21/$zref
let n12 = z12/$zref
let n22 = z22/$zref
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
set mu_value = "$&mu_bond"
destroy all
if $drive > 0
echo "lbond $bond: differential mu_min $mu_value"
let mu_dm[index] = $mu_value
else
echo "lbond $bond: common-mode mu_min $mu_value"
let mu_cm[index] = $mu_value
end
end
let index = index + 1
end
let mu_dm_min = vecmin(mu_dm)
let mu_cm_min = vecmin(mu_cm)
let mu_min = mu_dm_min
if mu_cm_min < mu_dm_min
let mu_min = mu_cm_min
end
echo "mu_dm_min = $&mu_dm_min"
echo "mu_cm_min = $&mu_cm_min"
echo "mu_min = $&mu_min"
.endc
.end
