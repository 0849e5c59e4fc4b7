v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -150 130 150 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=rfp dir=in}
B 5 -152.5 -107.5 -147.5 -102.5 {name=rfn dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=loip dir=in}
B 5 -152.5 -57.5 -147.5 -52.5 {name=loin dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=loqp dir=in}
B 5 -152.5 -7.5 -147.5 -2.5 {name=loqn dir=in}
B 5 147.5 -132.5 152.5 -127.5 {name=bbip dir=out}
B 5 147.5 -107.5 152.5 -102.5 {name=bbin dir=out}
B 5 147.5 -82.5 152.5 -77.5 {name=bbqp dir=out}
B 5 147.5 -57.5 152.5 -52.5 {name=bbqn dir=out}
B 5 -152.5 27.5 -147.5 32.5 {name=en dir=in}
B 5 -152.5 52.5 -147.5 57.5 {name=itail dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=ifold dir=in}
B 5 -152.5 102.5 -147.5 107.5 {name=imix dir=in}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
L 4 -150 -130 -130 -130 {}
T {rfp} -125 -136 0 0 0.15 0.15 {}
L 4 -150 -105 -130 -105 {}
T {rfn} -125 -111 0 0 0.15 0.15 {}
L 4 -150 -80 -130 -80 {}
T {loip} -125 -86 0 0 0.15 0.15 {}
L 4 -150 -55 -130 -55 {}
T {loin} -125 -61 0 0 0.15 0.15 {}
L 4 -150 -30 -130 -30 {}
T {loqp} -125 -36 0 0 0.15 0.15 {}
L 4 -150 -5 -130 -5 {}
T {loqn} -125 -11 0 0 0.15 0.15 {}
L 4 130 -130 150 -130 {}
T {bbip} 125 -136 0 1 0.15 0.15 {}
L 4 130 -105 150 -105 {}
T {bbin} 125 -111 0 1 0.15 0.15 {}
L 4 130 -80 150 -80 {}
T {bbqp} 125 -86 0 1 0.15 0.15 {}
L 4 130 -55 150 -55 {}
T {bbqn} 125 -61 0 1 0.15 0.15 {}
L 4 -150 30 -130 30 {}
T {en} -125 24 0 0 0.15 0.15 {}
L 4 -150 55 -130 55 {}
T {itail} -125 49 0 0 0.15 0.15 {}
L 4 -150 80 -130 80 {}
T {ifold} -125 74 0 0 0.15 0.15 {}
L 4 -150 105 -130 105 {}
T {imix} -125 99 0 0 0.15 0.15 {}
L 4 0 -170 0 -150 {}
T {vdd} 5 -145 0 0 0.15 0.15 {}
L 4 0 150 0 170 {}
T {vss} 5 132 0 0 0.15 0.15 {}
T {@symname} -40 -190 0 0 0.2 0.2 {}
T {@name} 20 175 0 0 0.2 0.2 {}
