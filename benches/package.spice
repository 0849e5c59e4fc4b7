* umbrx package: bondwire and pad per RF line

* Bondwire Q = 30 and pad Q = 30, both at 4.5 GHz
.param lbond=1.2n
.param cpad=200f
.param wq=28.274334e9
.param qbond=30
.param qpad=30

.subckt package_line port pad vss
lbond port wire {lbond}
rbond wire pad {wq*lbond/qbond}
cpad pad padc {cpad}
rpad padc vss {1/(wq*cpad*qpad)}
.ends package_line

.subckt package portp portn padp padn vss
xp portp padp vss package_line
xn portn padn vss package_line
.ends package
