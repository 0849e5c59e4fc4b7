* umbrx model block run: stepped-amplitude compression
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* Source EMF of 4, 20, 40 and 60 mV peak. The lowest level is held for 60 ns,
* because the gain still rises by 0.05 dB (0.1 dB at ss_cold) after 20 ns, as
* the AC-coupled bias lines settle, and a low small-signal gain reads as too
* little compression. Each later level gets 5 ns of settling and one period of
* the 50 MHz IF. Above 60 mV the quad switches leave saturation at ff_hot.
.param flo=4492.8e6 fif=50e6 frf={flo+fif}
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vlevel level 0 pwl(0 4m 80n 4m 80.5n 20m 105n 20m 105.5n 40m 130n 40m 130.5n 60m 155n 60m)
bsrcp srcp 0 v = 0.5*v(level)*cos(2*pi*{frf}*time)
bsrcn srcn 0 v = -0.5*v(level)*cos(2*pi*{frf}*time)

* The Q LO leads the I LO by 90 degrees
vloip loip_src 0 sin(0 0.25 {flo} 0 0 90)
vloin loin_src 0 sin(0 0.25 {flo} 0 0 270)
vloqp loqp_src 0 sin(0 0.25 {flo} 0 0 180)
vloqn loqn_src 0 sin(0 0.25 {flo} 0 0 0)

.save v(portp) v(portn) v(bbip) v(bbin) v(bbqp) v(bbqn)

* Devices that bound the mixer output swing: quad switches, gm pair, folding
* sources and the buffers' current sources
.save @m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmip2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmip2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmip2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmin1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmin1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmin1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmin2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmin2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmin2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmqn1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqn1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqn1.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmqn2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqn2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqn2.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]
.save @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[vdsat] @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id]
.save @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[vdsat] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id]
.save @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[id]
.save @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* Gain ratios between levels only, so a 10 ps step is fine here
tran 2p 155n 0 10p
let rf = v(portp) - v(portn)
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
set wr_singlescale
set wr_vecnames
set width=100000
wrdata compression.txt rf bbi bbq
wrdata headroom.txt @m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmip1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmip2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmip2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmip2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmin1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmin1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmin1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmin2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmin2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmin2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmqn1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqn1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqn1.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmqn2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmixer.xmqn2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xmixer.xmqn2.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[vdsat] @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[vds] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[vdsat] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[id]
.endc
.end
