* umbrx bench fixture: supplies, package, sources' impedances and ADC loads

* per-block supply ammeters from one supply node
vbias vdd vdd_bias 0
vlna vdd vdd_lna 0
vmix vdd vdd_mix 0
vbb vdd vdd_bb 0

* RF from a 100 ohm differential source through the package
* The source resistors are noiseless because the noise benches count the
* source's own 290 K noise analytically.
rsrcp srcp portp 50 noisy=0
rsrcn srcn portn 50 noisy=0
xpkg portp portn rfp rfn 0 package

* LO lines, 50 ohm each
rloip loip_src loip 50
rloin loin_src loin 50
rloqp loqp_src loqp 50
rloqn loqn_src loqn 50

* enables from a CMOS driver
ren_bias en_bias_drv en_bias 1k
ren_rf en_rf_drv en_rf 1k

xdut rfp rfn loip loin loqp loqn bbip bbin bbqp bbqn en_bias en_rf vdd_bias vdd_lna vdd_mix vdd_bb 0 umbrx

* ADC sampling capacitors
cadcip bbip 0 0.5p
cadcin bbin 0 0.5p
cadcqp bbqp 0 0.5p
cadcqn bbqn 0 0.5p
