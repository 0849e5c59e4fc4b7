* umbrx front end

.subckt umbrx rfp rfn loip loin loqp loqn bbip bbin bbqp bbqn en_bias en_rf
+ vdd_bias vdd_lna vdd_mix vdd_bb vss

* bias and its reference lines
xbias en_bias ilna itail ifold imix ibb1 ibb2 ibb3 ibb4 vdd_bias vss bias

* LNA with its load inductors
xlna rfp rfn lnap lnan en_rf ilna vdd_lna vss lna

* merged I/Q mixer
xmixer lnap lnan loip loin loqp loqn mixip mixin mixqp mixqn en_rf itail ifold imix vdd_mix vss mixer

* baseband buffers to the ADC
xbbip mixip bbip en_rf ibb1 vdd_bb vss bbuf
xbbin mixin bbin en_rf ibb2 vdd_bb vss bbuf
xbbqp mixqp bbqp en_rf ibb3 vdd_bb vss bbuf
xbbqn mixqn bbqn en_rf ibb4 vdd_bb vss bbuf
.ends umbrx
