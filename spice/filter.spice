* umbrx channel filter

* One channel
* Forward cells are crossed (+gm) and return cells straight (-gm), so every ladder
* node follows node 1 in phase. At 50 MHz nodes 1 to 3 swing 0.57 to 0.81 times the
* mixer node, node 4 0.92 and node 5 1.08 (tt), because the gyrators to nodes 4 and 5
* are scaled up. The smaller inner swings keep the inner cells' distortion down.
.subckt filter_channel inp inn outp outn fc4 fc3 fc2 fc1 fc0 settle vf vss
xbias inp inn gp gn n5p n5n outp outn settle vf vss filter_bias
xin gn gp n1p n1n vf vss filter_gmin

* gyrators
xf1 n1n n1p n2p n2n vf vss filter_gm
xr1 n2p n2n n1p n1n vf vss filter_gm
xf2 n2n n2p n3p n3n vf vss filter_gm
xr2 n3p n3n n2p n2n vf vss filter_gm
xg34 n3p n3n n4p n4n vf vss filter_gyrator34
xg45 n4p n4n n5p n5n vf vss filter_gyrator45

* nodes with their common-mode inverters and capacitor banks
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
