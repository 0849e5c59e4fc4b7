v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 130 {}
B 5 -122.5 7.5 -117.5 12.5 {name=ap dir=inout}
B 5 -122.5 27.5 -117.5 32.5 {name=an dir=inout}
B 5 -122.5 47.5 -117.5 52.5 {name=bp dir=inout}
B 5 -122.5 67.5 -117.5 72.5 {name=bn dir=inout}
B 5 -122.5 87.5 -117.5 92.5 {name=vf dir=inout}
B 5 -122.5 107.5 -117.5 112.5 {name=vss dir=inout}
L 4 -120 10 -100 10 {}
T {ap} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {an} -95 24 0 0 0.15 0.15 {}
L 4 -120 50 -100 50 {}
T {bp} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
T {bn} -95 64 0 0 0.15 0.15 {}
L 4 -120 90 -100 90 {}
T {vf} -95 84 0 0 0.15 0.15 {}
L 4 -120 110 -100 110 {}
T {vss} -95 104 0 0 0.15 0.15 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 140 0 0 0.2 0.2 {}
