* umbrx filter code search
.include spice/filter.spice
.include benches/filter_fixture.spice

.param code=16
vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsettle settle_drv 0 0

* differential switch current into node 1 of the I channel
isignal inin inip dc 0 ac 1

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
let node1_cm_v = (v(inip) + v(inin))/2
echo "iref_ua = $&iref_ua"
echo "node1_cm_v = $&node1_cm_v"

* Step every code and write the transimpedance from the switch current to
* the outputs and to node 1
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = supply*(floor($code/16) - 2*floor($code/32))
  let bit3 = supply*(floor($code/8) - 2*floor($code/16))
  let bit2 = supply*(floor($code/4) - 2*floor($code/8))
  let bit1 = supply*(floor($code/2) - 2*floor($code/4))
  let bit0 = supply*($code - 2*floor($code/2))
  alter vfc4 dc = bit4
  alter vfc3 dc = bit3
  alter vfc2 dc = bit2
  alter vfc1 dc = bit1
  alter vfc0 dc = bit0
  ac dec 50 1e6 1e9
  let output = mag(v(outip) - v(outin))
  let node1 = mag(v(inip) - v(inin))
  wrdata search_{$code}.txt output node1
  destroy
end
.endc
.end
