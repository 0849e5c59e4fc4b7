* umbrx filter bench fixture

* supply ammeters
vfilt vdd vdd_filt 0
vbias vdd vdd_bias 0
vbb vdd vdd_bb 0

* Mixer loads at node 1, Rm and Cm as drawn in the mixer. The switch current
* follows rf_on, because the mixer takes its enable from it.
.param imix=0.375m
xrmip 0 inip 0 sky130_fd_pr__res_high_po W=3 L=11.5 mult=1 m=1
xrmin 0 inin 0 sky130_fd_pr__res_high_po W=3 L=11.5 mult=1 m=1
xrmqp 0 inqp 0 sky130_fd_pr__res_high_po W=3 L=11.5 mult=1 m=1
xrmqn 0 inqn 0 sky130_fd_pr__res_high_po W=3 L=11.5 mult=1 m=1
xcmip inip 0 sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
xcmin inin 0 sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
xcmqp inqp 0 sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
xcmqn inqn 0 sky130_fd_pr__cap_mim_m3_1 W=9.1 L=9.1 MF=1 m=1
bmixip 0 inip i = {imix}*min(1, max(0, v(rf_on)/{vdd}))
bmixin 0 inin i = {imix}*min(1, max(0, v(rf_on)/{vdd}))
bmixqp 0 inqp i = {imix}*min(1, max(0, v(rf_on)/{vdd}))
bmixqn 0 inqn i = {imix}*min(1, max(0, v(rf_on)/{vdd}))

* code bits from the deck's code parameter
vfc4 fc4_drv 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vfc3 fc3_drv 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vfc2 fc2_drv 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vfc1 fc1_drv 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vfc0 fc0_drv 0 {vdd*(code - 2*floor(code/2))}

* enables, settle and the code through the drivers' resistance
ren_bias en_bias_drv en_bias 1k
ren_rf en_rf_drv en_rf 1k
rsettle settle_drv settle 1k
rfc4 fc4_drv fc4 1k
rfc3 fc3_drv fc3 1k
rfc2 fc2_drv fc2 1k
rfc1 fc1_drv fc1 1k
rfc0 fc0_drv fc0 1k

* bias block for rf_on and the buffers' references
xbias en_bias ilna itail ifold imix_ref ibb1 ibb2 ibb3 ibb4 en_rf rf_on vdd_bias 0 bias

xdut inip inin outip outin inqp inqn outqp outqn fc4 fc3 fc2 fc1 fc0 rf_on settle vdd_filt 0 filter

* baseband buffers into the ADC's sampling capacitors
xbbip outip bbip rf_on ibb1 vdd_bb 0 bbuf
xbbin outin bbin rf_on ibb2 vdd_bb 0 bbuf
xbbqp outqp bbqp rf_on ibb3 vdd_bb 0 bbuf
xbbqn outqn bbqn rf_on ibb4 vdd_bb 0 bbuf
cadcip bbip 0 0.5p
cadcin bbin 0 0.5p
cadcqp bbqp 0 0.5p
cadcqn bbqn 0 0.5p
