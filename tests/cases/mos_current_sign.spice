* MOSFET drain current sign
vdd vdd 0 {vdd}

* PMOS diode with 200 uA drawn from its drain, four copies
xmp dp dp vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=4 m=4
ip dp 0 200u

* NMOS diode with 100 uA pushed into its drain
xmn dn dn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
in vdd dn 100u

* Folded node: the PMOS copy feeds it, the NMOS copy sinks part, the rest leaves through vswitch
xmf fold dp vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 mult=4 m=4
xmg fold dn 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
vswitch fold fold_out 0
vfold fold_out 0 0.9

.control
set num_threads=1
op
let pmos_id = @m.xmp.msky130_fd_pr__pfet_01v8_hvt[id]
let nmos_id = @m.xmn.msky130_fd_pr__nfet_01v8_lvt[id]
let fold_id = @m.xmf.msky130_fd_pr__pfet_01v8_hvt[id]
let gm_id = @m.xmg.msky130_fd_pr__nfet_01v8_lvt[id]
let switch_i = i(vswitch)
echo "pmos_id = $&pmos_id"
echo "nmos_id = $&nmos_id"
echo "fold_id = $&fold_id"
echo "gm_id = $&gm_id"
echo "switch_i = $&switch_i"
.endc
.end
