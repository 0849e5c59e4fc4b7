* umbrx model block run: stepped-amplitude compression
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* Source EMF of 4, 20, 30 and 40 mV peak, each held for 5 ns of settling and
* one period of the 50 MHz IF, after 20 ns at the lowest level
.param flo=4492.8e6 fif=50e6 frf={flo+fif}
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vlevel level 0 pwl(0 4m 40n 4m 40.5n 20m 65n 20m 65.5n 30m 90n 30m 90.5n 40m 115n 40m)
bsrcp srcp 0 v = 0.5*v(level)*cos(2*pi*{frf}*time)
bsrcn srcn 0 v = -0.5*v(level)*cos(2*pi*{frf}*time)

* The Q LO leads the I LO by 90 degrees
vloip loip_src 0 sin(0 0.25 {flo} 0 0 90)
vloin loin_src 0 sin(0 0.25 {flo} 0 0 270)
vloqp loqp_src 0 sin(0 0.25 {flo} 0 0 180)
vloqn loqn_src 0 sin(0 0.25 {flo} 0 0 0)

.save v(portp) v(portn) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

tran 2p 115n 0 5p
let rf = v(portp) - v(portn)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
set wr_singlescale
set wr_vecnames
wrdata compression.txt rf bbi bbq
.endc
.end
