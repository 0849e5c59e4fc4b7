* umbrx wake-up from power-down
.include spice/umbrx.spice
.include spice/lna.spice
.include benches/package.spice
.include benches/fixture.spice

* One transient in three phases. Both enables are held high to 60 ns, which
* gives the settled values, then the macro sits in power-down until wake rises
* at 1.1 us. Clock edges fall at 10 ns + k 20.833 ns, so en_bias follows at
* about 1.156 us, en_rf at 1.406 us and ready at 1.906 us.
.param flo=4492.8e6 twake=1.1u tlo=1.386u
vsupply vdd 0 {vdd}
vsrcp srcp 0 0
vsrcn srcn 0 0

* LO running in the settled phase, static from then until 20 ns before en_rf
vlo_gate lo_gate 0 pwl(0 1 60n 1 61n 0 {tlo} 0 {tlo+2n} 1)
bloip loip_src 0 v = 0.25*v(lo_gate)*cos(2*pi*{flo}*time)
bloin loin_src 0 v = -0.25*v(lo_gate)*cos(2*pi*{flo}*time)
bloqp loqp_src 0 v = -0.25*v(lo_gate)*sin(2*pi*{flo}*time)
bloqn loqn_src 0 v = 0.25*v(lo_gate)*sin(2*pi*{flo}*time)

* sequencer at its default count
vclk clk 0 pulse(0 {vdd} 10n 0.1n 0.1n 10.317n 20.833n)
vrst rst_n 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})
vwake wake 0 pwl(0 0 {twake} 0 {twake+0.1n} {vdd})
vcfg cfg 0 0
aadc [clk rst_n wake cfg cfg cfg cfg cfg cfg cfg] [d_clk d_rst_n d_wake d_cfg_write d_cfg0 d_cfg1 d_cfg2 d_cfg3 d_cfg4 d_cfg5] seq_in
.model seq_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
aseq [d_clk d_rst_n d_wake d_cfg_write d_cfg0 d_cfg1 d_cfg2 d_cfg3 d_cfg4 d_cfg5] [d_en_bias d_en_rf d_ready] seq
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/umbrx_seq.vvp"]
adac [d_en_bias d_en_rf d_ready] [seq_en_bias seq_en_rf ready] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* settled phase: both enables forced high
vforce force 0 pwl(0 1 60n 1 61n 0)
ben_bias en_bias_drv 0 v = max(v(seq_en_bias), v(force)*v(vdd))
ben_rf en_rf_drv 0 v = max(v(seq_en_rf), v(force)*v(vdd))
.nodeset v(xdut.xbias.gn)=0.8 v(xdut.xbias.gp)=0.6

.save @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xm40a.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm40b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm40c.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm40d.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm40e.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm42.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm43.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm44.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm45.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xm5a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm5b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm5c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm5d.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm5e.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm6a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm6b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm6c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm6d.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm6e.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm7a.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm7b.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm7c.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm7d.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xm7e.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmixer.xmtp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmixer.xmtn.msky130_fd_pr__nfet_01v8[id]
.save i(v.xdut.xlna.vllp) i(v.xdut.xlna.vlln) i(v.xdut.xlna.vcore) i(vbias) i(vlna) i(vmix) i(vbb) v(ready) v(xdut.lnap) v(xdut.lnan) v(xdut.mixip) v(xdut.mixin) v(xdut.mixqp) v(xdut.mixqn) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
tran 0.5n 2.3u 0 10p
meas tran t_ready_abs when v(ready)=0.9 rise=1
let t_ready_ns = (t_ready_abs - 1.1e-6)*1e9
echo "t_ready_ns = $&t_ready_ns"
echo "t_ready_ns = $&t_ready_ns" > ready.txt
meas tran iref_settled avg @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] from=49n to=59n
let iref_ua = iref_settled*1e6
echo "iref_ua = $&iref_ua"

* record every branch current and common mode
let iref = @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
let ref_lna = @m.xdut.xbias.xm5a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm5b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm5c.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm5d.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm5e.msky130_fd_pr__pfet_01v8[id]
let ref_tail = @m.xdut.xbias.xm6a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm6b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm6c.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm6d.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm6e.msky130_fd_pr__pfet_01v8[id]
let ref_mix = @m.xdut.xbias.xm7a.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm7b.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm7c.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm7d.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xbias.xm7e.msky130_fd_pr__pfet_01v8[id]
let ref_fold = @m.xdut.xbias.xm40a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xm40b.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xm40c.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xm40d.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xbias.xm40e.msky130_fd_pr__nfet_01v8_lvt[id]
let ref_bb1 = @m.xdut.xbias.xm42.msky130_fd_pr__nfet_01v8_lvt[id]
let ref_bb2 = @m.xdut.xbias.xm43.msky130_fd_pr__nfet_01v8_lvt[id]
let ref_bb3 = @m.xdut.xbias.xm44.msky130_fd_pr__nfet_01v8_lvt[id]
let ref_bb4 = @m.xdut.xbias.xm45.msky130_fd_pr__nfet_01v8_lvt[id]
* each LNA half from outside the core: its load inductor and half of both Rl
let lna_p = i(v.xdut.xlna.vllp) + i(v.xdut.xlna.vcore)/2
let lna_n = i(v.xdut.xlna.vlln) + i(v.xdut.xlna.vcore)/2
let mix_tail = @m.xdut.xmixer.xmtp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xmixer.xmtn.msky130_fd_pr__nfet_01v8[id]
* A PMOS id reads positive from source to drain here, as does an NMOS id from
* drain to source, so the switch current is the folding id minus the gm id
let mix_fold_p = @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id]
let mix_fold_n = @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id]
let mix_switch_p = @m.xdut.xmixer.xmfp.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
let mix_switch_n = @m.xdut.xmixer.xmfn.msky130_fd_pr__pfet_01v8_hvt[id] - @m.xdut.xmixer.xmgn.msky130_fd_pr__nfet_01v8_lvt[id]
let bb_ip = @m.xdut.xbbip.xmcs.msky130_fd_pr__pfet_01v8[id]
let bb_in = @m.xdut.xbbin.xmcs.msky130_fd_pr__pfet_01v8[id]
let bb_qp = @m.xdut.xbbqp.xmcs.msky130_fd_pr__pfet_01v8[id]
let bb_qn = @m.xdut.xbbqn.xmcs.msky130_fd_pr__pfet_01v8[id]
let idd_bias = i(vbias)
let idd_lna = i(vlna)
let idd_mix = i(vmix)
let idd_bb = i(vbb)
let cm_lna = (v(xdut.lnap) + v(xdut.lnan))/2
let cm_mix_i = (v(xdut.mixip) + v(xdut.mixin))/2
let cm_mix_q = (v(xdut.mixqp) + v(xdut.mixqn))/2
let cm_bb_i = (v(bbip) + v(bbin))/2
let cm_bb_q = (v(bbqp) + v(bbqn))/2
* Write running integrals on a 0.5 ns grid, from which the centred means
* come without aliasing the LO ripple
let iref = integ(iref)
let ref_lna = integ(ref_lna)
let ref_tail = integ(ref_tail)
let ref_mix = integ(ref_mix)
let ref_fold = integ(ref_fold)
let ref_bb1 = integ(ref_bb1)
let ref_bb2 = integ(ref_bb2)
let ref_bb3 = integ(ref_bb3)
let ref_bb4 = integ(ref_bb4)
let lna_p = integ(lna_p)
let lna_n = integ(lna_n)
let mix_tail = integ(mix_tail)
let mix_fold_p = integ(mix_fold_p)
let mix_fold_n = integ(mix_fold_n)
let mix_switch_p = integ(mix_switch_p)
let mix_switch_n = integ(mix_switch_n)
let bb_ip = integ(bb_ip)
let bb_in = integ(bb_in)
let bb_qp = integ(bb_qp)
let bb_qn = integ(bb_qn)
let idd_bias = integ(idd_bias)
let idd_lna = integ(idd_lna)
let idd_mix = integ(idd_mix)
let idd_bb = integ(idd_bb)
let cm_lna = integ(cm_lna)
let cm_mix_i = integ(cm_mix_i)
let cm_mix_q = integ(cm_mix_q)
let cm_bb_i = integ(cm_bb_i)
let cm_bb_q = integ(cm_bb_q)
linearize iref ref_lna ref_tail ref_mix ref_fold ref_bb1 ref_bb2 ref_bb3 ref_bb4 lna_p lna_n mix_tail mix_fold_p mix_fold_n mix_switch_p mix_switch_n bb_ip bb_in bb_qp bb_qn idd_bias idd_lna idd_mix idd_bb cm_lna cm_mix_i cm_mix_q cm_bb_i cm_bb_q
set wr_singlescale
set wr_vecnames
wrdata wake.txt iref ref_lna ref_tail ref_mix ref_fold ref_bb1 ref_bb2 ref_bb3 ref_bb4 lna_p lna_n mix_tail mix_fold_p mix_fold_n mix_switch_p mix_switch_n bb_ip bb_in bb_qp bb_qn idd_bias idd_lna idd_mix idd_bb cm_lna cm_mix_i cm_mix_q cm_bb_i cm_bb_q
.endc
.end
