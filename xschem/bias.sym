v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -130 130 130 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=en dir=in}
B 5 147.5 -102.5 152.5 -97.5 {name=ilna dir=out}
B 5 147.5 -77.5 152.5 -72.5 {name=itail dir=out}
B 5 147.5 -52.5 152.5 -47.5 {name=ifold dir=out}
B 5 147.5 -27.5 152.5 -22.5 {name=imix dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=ibb1 dir=out}
B 5 147.5 22.5 152.5 27.5 {name=ibb2 dir=out}
B 5 147.5 47.5 152.5 52.5 {name=ibb3 dir=out}
B 5 147.5 72.5 152.5 77.5 {name=ibb4 dir=out}
B 5 -152.5 22.5 -147.5 27.5 {name=en_rf dir=in}
B 5 147.5 97.5 152.5 102.5 {name=rf_on dir=out}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
L 4 130 -100 150 -100 {}
T {ilna} 125 -104 0 1 0.2 0.2 {}
L 4 130 -75 150 -75 {}
T {itail} 125 -79 0 1 0.2 0.2 {}
L 4 130 -50 150 -50 {}
T {ifold} 125 -54 0 1 0.2 0.2 {}
L 4 130 -25 150 -25 {}
T {imix} 125 -29 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {ibb1} 125 -4 0 1 0.2 0.2 {}
L 4 130 25 150 25 {}
T {ibb2} 125 21 0 1 0.2 0.2 {}
L 4 130 50 150 50 {}
T {ibb3} 125 46 0 1 0.2 0.2 {}
L 4 130 75 150 75 {}
T {ibb4} 125 71 0 1 0.2 0.2 {}
L 4 -150 25 -130 25 {}
T {en_rf} -125 21 0 0 0.2 0.2 {}
L 4 130 100 150 100 {}
T {rf_on} 125 96 0 1 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {en} -125 -4 0 0 0.2 0.2 {}
L 4 0 -150 0 -130 {}
T {vdd} 5 -125 0 0 0.2 0.2 {}
L 4 0 130 0 150 {}
T {vss} 5 105 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} -60 10 0 0 0.25 0.25 {}
