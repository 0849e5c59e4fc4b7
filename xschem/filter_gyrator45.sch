v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gyrator between nodes 4 and 5} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ap}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=an}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=bp}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=bn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vf}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mnfp L=0.7 W=2.643 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=bp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=an}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {3.39 units, node 5 swings 1.41 times node 4 at 2.4 units of admittance} 170 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=Mpfp L=0.7 W=10.571 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 lab=vf}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=an}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=bp}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 lab=vf}
T {3.39 units, node 5 swings 1.41 times node 4 at 2.4 units of admittance} 170 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mnfn L=0.7 W=2.643 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=bn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=ap}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {3.39 units, node 5 swings 1.41 times node 4 at 2.4 units of admittance} 970 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=Mpfn L=0.7 W=10.571 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l13 lab=vf}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l14 lab=ap}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l15 lab=bn}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l16 lab=vf}
T {3.39 units, node 5 swings 1.41 times node 4 at 2.4 units of admittance} 970 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mnrp L=0.7 W=0.994 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=ap}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=bp}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {1.28 units, return into node 4} 1770 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -160 0 0 {name=Mprp L=0.7 W=3.978 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l21 lab=vf}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l22 lab=bp}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l23 lab=ap}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l24 lab=vf}
T {1.28 units, return into node 4} 1770 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=Mnrn L=0.7 W=0.994 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l25 lab=an}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=bn}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {1.28 units, return into node 4} 2570 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -160 0 0 {name=Mprn L=0.7 W=3.978 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l29 lab=vf}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l30 lab=bn}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l31 lab=an}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l32 lab=vf}
T {1.28 units, return into node 4} 2570 -185 0 0 0.16 0.16 {}
