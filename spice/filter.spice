* umbrx channel filter

* One channel: input coupling, input transconductor, five-node ladder, output coupling.
* Forward cells are crossed (+G) and return cells straight (-G), so node 5 follows
* node 1 in phase and the pass-band gain is k / 2.
.subckt filter_channel inp inn outp outn fc4 fc3 fc2 fc1 fc0 settle vf vss
xbias inp inn gp gn n5p n5n outp outn settle vf vss filter_bias
xin gn gp n1p n1n vf vss filter_gmin

* gyrators
xf1 n1n n1p n2p n2n vf vss filter_gm
xr1 n2p n2n n1p n1n vf vss filter_gm
xf2 n2n n2p n3p n3n vf vss filter_gm
xr2 n3p n3n n2p n2n vf vss filter_gm
xf3 n3n n3p n4p n4n vf vss filter_gm
xr3 n4p n4n n3p n3n vf vss filter_gm
xf4 n4n n4p n5p n5n vf vss filter_gm
xr4 n5p n5n n4p n4n vf vss filter_gm

* nodes with their common-mode inverters and banks
xn1 n1p n1n fc4 fc3 fc2 fc1 fc0 vf vss filter_node1
xn2 n2p n2n fc4 fc3 fc2 fc1 fc0 vf vss filter_node2
xn3 n3p n3n fc4 fc3 fc2 fc1 fc0 vf vss filter_node3
xn4 n4p n4n fc4 fc3 fc2 fc1 fc0 vf vss filter_node4
xn5 n5p n5n fc4 fc3 fc2 fc1 fc0 vf vss filter_node5
.ends filter_channel

* Both channels behind one rail header
.subckt filter inip inin outip outin inqp inqn outqp outqn fc4 fc3 fc2 fc1 fc0 rf_on settle vdd vss
xheader rf_on vf vdd vss filter_header
xi inip inin outip outin fc4 fc3 fc2 fc1 fc0 settle vf vss filter_channel
xq inqp inqn outqp outqn fc4 fc3 fc2 fc1 fc0 settle vf vss filter_channel
.ends filter
