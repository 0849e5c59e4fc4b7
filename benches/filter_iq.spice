* umbrx filter I/Q balance at 50 MHz IF
.include spice/filter.spice
.include benches/filter_fixture.spice

vsupply vdd 0 {vdd}
ven_bias en_bias_drv 0 {vdd}
ven_rf en_rf_drv 0 {vdd}
vsettle settle_drv 0 0

* equal switch currents into node 1 of both channels
isignali inin inip dc 0 ac 1
isignalq inqn inqp dc 0 ac 1

.control
set num_threads=1
op
let iref_ua = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]*1e6
echo "iref_ua = $&iref_ua"

* Take each channel's gain from its own node 1, so the mixer loads' mismatch
* stays out of the filter's figure
ac lin 1 50e6 50e6
let gain_i = (v(outip) - v(outin))/(v(inip) - v(inin))
let gain_q = (v(outqp) - v(outqn))/(v(inqp) - v(inqn))
let iq_gain_err_db = abs(db(gain_q) - db(gain_i))
let iq_phase_err_deg = abs(cph(gain_q) - cph(gain_i))*180/pi
echo "iq_gain_err_db = $&iq_gain_err_db"
echo "iq_phase_err_deg = $&iq_phase_err_deg"
.endc
.end
