v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 150 {}
B 5 -122.5 7.5 -117.5 12.5 {name=inp dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=inn dir=in}
B 5 117.5 7.5 122.5 12.5 {name=gp dir=out}
B 5 117.5 27.5 122.5 32.5 {name=gn dir=out}
B 5 -122.5 47.5 -117.5 52.5 {name=n5p dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=n5n dir=in}
B 5 117.5 47.5 122.5 52.5 {name=outp dir=out}
B 5 117.5 67.5 122.5 72.5 {name=outn dir=out}
B 5 -122.5 87.5 -117.5 92.5 {name=settle dir=in}
B 5 -122.5 107.5 -117.5 112.5 {name=vf dir=inout}
B 5 -122.5 127.5 -117.5 132.5 {name=vss dir=inout}
L 4 -120 10 -100 10 {}
T {inp} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {inn} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
T {n5p} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
T {n5n} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
T {settle} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
T {vf} -95 104 0 0 0.15 0.15 {}
L 4 -120 130 -100 130 {}
T {vss} -95 124 0 0 0.15 0.15 {}
L 4 100 10 120 10 {}
T {gp} 95 4 0 1 0.15 0.15 {}
L 4 100 30 120 30 {}
T {gn} 95 24 0 1 0.15 0.15 {}
L 4 100 50 120 50 {}
T {outp} 95 44 0 1 0.15 0.15 {}
L 4 100 70 120 70 {}
T {outn} 95 64 0 1 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 160 0 0 0.2 0.2 {}
