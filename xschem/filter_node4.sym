v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 190 {}
B 5 -122.5 7.5 -117.5 12.5 {name=p dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=n dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=fc4 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=fc3 dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=fc2 dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=fc1 dir=in}
B 5 -122.5 127.5 -117.5 132.5 {name=fc0 dir=in}
B 5 -122.5 147.5 -117.5 152.5 {name=vf dir=inout}
B 5 -122.5 167.5 -117.5 172.5 {name=vss dir=inout}
L 4 -120 10 -100 10 {}
T {p} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {n} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
T {fc4} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
T {fc3} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
T {fc2} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
T {fc1} -95 104 0 0 0.15 0.15 {}
L 4 -120 130 -100 130 {}
T {fc0} -95 124 0 0 0.15 0.15 {}
L 4 -120 150 -100 150 {}
T {vf} -95 144 0 0 0.15 0.15 {}
L 4 -120 170 -100 170 {}
T {vss} -95 164 0 0 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 200 0 0 0.2 0.2 {}
