* umbrx LNA: core cell and load inductors

* Ll resonates the output node near 4.5 GHz; loss for Q = 8 at 4.5 GHz
.param lload=5.4n
.param qload=8

.subckt lna inp inn outp outn en iref vdd vss
xcore inp inn outp outn en iref vdd_core vss lna_core

* load inductors, outside the core cell
* The 0 V sources let benches measure each half's current from outside the
* core, whose devices the extraction renumbers. vcore carries both Rl.
vcore vdd vdd_core 0
vllp vdd llp_in 0
llp llp_in llp {lload}
rllp llp outp {28.274334e9*lload/qload}
vlln vdd lln_in 0
lln lln_in lln {lload}
rlln lln outn {28.274334e9*lload/qload}
.ends lna
