* umbrx folding-source replica with and without the LO
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* No RF. The LO is off to 40 ns, then rises to its full swing in 2 ns.
.param flo=4492.8e6 alo=0.25 tlo=40n
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsrcp srcp 0 0
vsrcn srcn 0 0
vlo_gate lo_gate 0 pwl(0 0 {tlo} 0 {tlo+2n} 1)
bloip loip_src 0 v = {alo}*v(lo_gate)*cos(2*pi*{flo}*time)
bloin loin_src 0 v = -{alo}*v(lo_gate)*cos(2*pi*{flo}*time)
bloqp loqp_src 0 v = -{alo}*v(lo_gate)*sin(2*pi*{flo}*time)
bloqn loqn_src 0 v = {alo}*v(lo_gate)*sin(2*pi*{flo}*time)

.save v(xdut.xmixer.fold_rep) v(xdut.xmixer.fp) v(xdut.xmixer.fn)
+ @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id]
+ @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
op
let iref_ua = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"
tran 5p 100.02n 0 10p

* Replica over the F nodes, and the switch current of each F node, which is
* its folding source's current less the gm pair's (the PMOS id reads positive)
let rep_f = v(xdut.xmixer.fold_rep) - (v(xdut.xmixer.fp) + v(xdut.xmixer.fn))/2
let isw_p = @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
let isw_n = @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]
let isw = (isw_p + isw_n)/2

* Average 45 LO periods before the LO starts and 45 periods at the end
let window = 45/4492.8e6
meas tran rep_f_off avg rep_f from=30n to=40n
meas tran isw_off avg isw from=30n to=40n
meas tran rep_f_on avg rep_f from={100.02n-window} to=100.02n
meas tran isw_on avg isw from={100.02n-window} to=100.02n
let rep_f_off_mv = rep_f_off*1e3
let rep_f_on_mv = rep_f_on*1e3
let isw_off_ma = isw_off*1e3
let isw_on_ma = isw_on*1e3
let isw_change_pct = (isw_on/isw_off - 1)*100
echo "rep_f_off_mv = $&rep_f_off_mv"
echo "rep_f_on_mv = $&rep_f_on_mv"
echo "isw_off_ma = $&isw_off_ma"
echo "isw_on_ma = $&isw_on_ma"
echo "isw_change_pct = $&isw_change_pct"
.endc
.end
