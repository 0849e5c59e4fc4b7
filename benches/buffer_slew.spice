* umbrx buffer slew into the ADC load

* Bias block and one buffer; the other reference lines are left open
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias en ilna itail ifold imix ibb1 ibb2 ibb3 ibb4 en rf_on vdd 0 bias
xbuf in out rf_on ibb1 vdd 0 bbuf
cadc out 0 0.5p

* A 0.6 V step with 20 ps edges at 20 ns, then a ramp of the same height at
* 0.55 V/ns from 60 ns, both through 50 ohm
.param vlow=0.15 vhigh=0.75 rate=0.55e9
vdrive drive 0 pwl(0 {vlow} 20n {vlow} 20.02n {vhigh} 40n {vhigh} 40.02n {vlow} 60n {vlow}
+ {60n+(vhigh-vlow)/rate} {vhigh})
rdrive drive in 50

.save v(out) @m.xbuf.xmcs.msky130_fd_pr__pfet_01v8[id] @m.xbuf.xmf.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 2p 65n 0 5p
meas tran ibuf avg @m.xbuf.xmcs.msky130_fd_pr__pfet_01v8[id] from=10n to=19n
meas tran out_low avg v(out) from=15n to=19.9n

* The step turns the follower off, so the rise is the current source charging
* the load and the buffer's own capacitance. Time it from 0.15 to 0.3 V above
* the low level, past the gate's kick through Cgs and below the top, where the
* source leaves saturation.
let level1 = out_low + 0.15
let level2 = out_low + 0.3
meas tran t1 when v(out)=level1 rise=1 from=19.9n
meas tran t2 when v(out)=level2 rise=1 from=19.9n
let step_slew_v_per_ns = 0.15/(t2 - t1)/1e9

* On the ramp the follower must keep current, or the output falls behind it
let t_ramp = (0.75 - 0.15)/0.55e9
let t_begin = 60n + 0.25*t_ramp
let t_end = 60n + 0.75*t_ramp
meas tran follower_min min @m.xbuf.xmf.msky130_fd_pr__pfet_01v8_lvt[id] from=t_begin to=t_end
let ibuf_ma = ibuf*1e3
let follower_min_ua = follower_min*1e6
echo "ibuf_ma = $&ibuf_ma"
echo "step_slew_v_per_ns = $&step_slew_v_per_ns"
echo "follower_min_ua = $&follower_min_ua"
.endc
.end
