* umbrx front end

.subckt umbrx rfp rfn loip loin loqp loqn bbip bbin bbqp bbqn en_bias en_rf
+ vdd_bias vdd_lna vdd_mix vdd_bb vss

* bias, its reference lines and the RF enable, which needs en_bias too
xbias en_bias ilna itail ifold imix ibb1 ibb2 ibb3 ibb4 en_rf rf_on vdd_bias vss bias

* LNA with its load inductors
xlna rfp rfn lnap lnan rf_on ilna vdd_lna vss lna

* merged I/Q mixer
xmixer lnap lnan loip loin loqp loqn mixip mixin mixqp mixqn rf_on itail ifold imix vdd_mix vss mixer

* baseband buffers to the ADC
xbbip mixip bbip rf_on ibb1 vdd_bb vss bbuf
xbbin mixin bbin rf_on ibb2 vdd_bb vss bbuf
xbbqp mixqp bbqp rf_on ibb3 vdd_bb vss bbuf
xbbqn mixqn bbqn rf_on ibb4 vdd_bb vss bbuf
.ends umbrx
