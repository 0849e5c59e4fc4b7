* umbrx mixer F-node current split

* Ideal reference currents stand in for the bias block in this block run
.param frf=4.5e9 arf=20m lo_i=0 lo_q=0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
itail 0 itail 100u
ifold ifold 0 100u
imix 0 imix 100u

* RF from 2 x 50 ohm around the LNA output level
vrfcm rfcm 0 1.75
vrfp rfp_src rfcm sin(0 {arf/2} {frf} 0 0 90)
vrfn rfn_src rfcm sin(0 {arf/2} {frf} 0 0 270)
rrfp rfp_src rfp 50
rrfn rfn_src rfn 50

* The LO is frozen at one phase: the switch gates are driven directly around
* their own bias, with equal and opposite offsets so that the bias line
* carries no net current
rloip loip 0 50
rloin loin 0 50
rloqp loqp 0 50
rloqn loqn 0 50
bgip xmixer.lo_ip 0 v = v(xmixer.sw_bias) - {lo_i}
bgin xmixer.lo_in 0 v = v(xmixer.sw_bias) + {lo_i}
bgqp xmixer.lo_qp 0 v = v(xmixer.sw_bias) - {lo_q}
bgqn xmixer.lo_qn 0 v = v(xmixer.sw_bias) + {lo_q}

xmixer rfp rfn loip loin loqp loqn mixip mixin mixqp mixqn en itail ifold imix vdd 0 mixer

* buffer gates as loads
cbip mixip 0 30f
cbin mixin 0 30f
cbqp mixqp 0 30f
cbqn mixqn 0 30f

.save @m.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xmixer.xmip1.msky130_fd_pr__pfet_01v8[id]
+ @m.xmixer.xmip2.msky130_fd_pr__pfet_01v8[id] @m.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[id]
+ @m.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* six LO phases over a quarter period, three RF frequencies
let index = 0
foreach phase 0 15 30 45 60 75
let lo_i = 0.25*cos(pi*$phase/180)
let lo_q = 0.25*sin(pi*$phase/180)
alterparam lo_i = $&lo_i
alterparam lo_q = $&lo_q
foreach f 4.2e9 4.5e9 4.8e9
alterparam frf = $f
reset
tran 2p 6n 0 2p
let gm = @m.xmixer.xmgp.msky130_fd_pr__nfet_01v8_lvt[id]
let switches = @m.xmixer.xmip1.msky130_fd_pr__pfet_01v8[id] + @m.xmixer.xmip2.msky130_fd_pr__pfet_01v8[id] + @m.xmixer.xmqp1.msky130_fd_pr__pfet_01v8[id] + @m.xmixer.xmqp2.msky130_fd_pr__pfet_01v8[id]
wrdata fnode_{$f}_{$phase} gm switches
destroy all
end
end
.endc
.end
