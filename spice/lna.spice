* umbrx LNA: core cell and load inductors

* Ll resonates the output node near 4.5 GHz; loss for Q = 8 at 4.5 GHz
.param lload=4n
.param qload=8

.subckt lna inp inn outp outn en iref vdd vss
xcore inp inn outp outn en iref vdd vss lna_core

* load inductors, outside the core cell
llp vdd llp {lload}
rllp llp outp {28.274334e9*lload/qload}
lln vdd lln {lload}
rlln lln outn {28.274334e9*lload/qload}
.ends lna
