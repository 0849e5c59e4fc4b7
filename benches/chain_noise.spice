* umbrx chain noise figure, DSB estimate
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* ngspice has no periodic noise analysis and its devices are silent in
* transient, so the figure is estimated from .noise with the LO frozen. The
* devices ahead of the switching quads are taken at LO - IF and LO + IF with
* the output at the F nodes, where their noise meets the signal current. Every
* other device is taken at 50 MHz on the I output, averaged over frozen phases
* of one LO period, and referred to the source with the conversion gain of a
* short transient. The LO's harmonic sidebands are left out.

.param flo=4492.8e6 fif=50e6 arf=4m
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 dc 0 ac 0.5 sin(0 {arf/2} {flo+fif} 0 0 90)
vsrcn srcn 0 dc 0 ac -0.5 sin(0 {arf/2} {flo+fif} 0 0 270)

* The Q LO leads the I LO by 90 degrees
vloip loip_src 0 sin(0 0.25 {flo} 0 0 90)
vloin loin_src 0 sin(0 0.25 {flo} 0 0 270)
vloqp loqp_src 0 sin(0 0.25 {flo} 0 0 180)
vloqn loqn_src 0 sin(0 0.25 {flo} 0 0 0)

* The LO is frozen as in the F-node bench: each switch gate is pulled to the
* switch bias plus its share of the LO, with equal and opposite offsets so
* that the bias line carries no net current. This drive is the estimate's own
* and stands in for no block. The pull is a noiseless 100 S conductance scaled
* by v(freeze), so it vanishes while the transient runs the real LO.
vfreeze freeze 0 0
vlo_i lo_i 0 0
vlo_q lo_q 0 0
bgip xdut.xmixer.lo_ip 0 i = 100*v(freeze)*(v(xdut.xmixer.lo_ip) - v(xdut.xmixer.sw_bias) - v(lo_i))
bgin xdut.xmixer.lo_in 0 i = 100*v(freeze)*(v(xdut.xmixer.lo_in) - v(xdut.xmixer.sw_bias) + v(lo_i))
bgqp xdut.xmixer.lo_qp 0 i = 100*v(freeze)*(v(xdut.xmixer.lo_qp) - v(xdut.xmixer.sw_bias) - v(lo_q))
bgqn xdut.xmixer.lo_qn 0 i = 100*v(freeze)*(v(xdut.xmixer.lo_qn) - v(xdut.xmixer.sw_bias) + v(lo_q))

.save v(srcp) v(srcn) v(bbip) v(bbin) v(xdut.xmixer.lo_ip) v(xdut.xmixer.lo_in)

.control
set num_threads=1
option sparse
set filetype=ascii
set wr_singlescale
set wr_vecnames

* check the bias came up
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* measure the conversion gain over two IF periods after 20 ns
tran 2p 60n 0 5p
let emf = v(srcp) - v(srcn)
let bbi = v(bbip) - v(bbin)
wrdata gain.txt emf bbi

* measure the LO at the switch gates over its last 45 periods
linearize v(xdut.xmixer.lo_ip) v(xdut.xmixer.lo_in)
let gate = v(xdut.xmixer.lo_ip) - v(xdut.xmixer.lo_in)
let window = time ge 49.984e-9
let lo_angle = 2*pi*4492.8e6*time
let lo_cos = mean(gate*window*cos(lo_angle))/mean(window)
let lo_sin = mean(gate*window*sin(lo_angle))/mean(window)
let lo_gate_mv = 1e3*sqrt(lo_cos^2 + lo_sin^2)
echo "lo_gate_mv = $&lo_gate_mv"
set lo_gate = $&lo_gate_mv
destroy all

* Clear the save list, because .noise writes no vectors under one
delete all

* freeze the LO at phases 15 degrees apart
alter vfreeze dc = 1
foreach phase 0 15 30 45 60 75 90 105 120 135 150 165 180 195 210 225 240 255 270 285 300 315 330 345
  let offset_i = 1e-3*$lo_gate*cos(pi*$phase/180)
  let offset_q = -1e-3*$lo_gate*sin(pi*$phase/180)
  alter vlo_i dc = $&offset_i
  alter vlo_q dc = $&offset_q

  * take the RF side at both sidebands and keep the spectrum
  noise v(xdut.xmixer.fp, xdut.xmixer.fn) vsrcp lin 2 4442.8e6 4542.8e6 1
  destroy
  write rf_{$phase}.raw

  * take the baseband side on the I output
  noise v(bbip, bbin) vsrcp lin 1 50e6 50e6 1
  write bb_{$phase}.raw
  destroy all
end
.endc
.end
