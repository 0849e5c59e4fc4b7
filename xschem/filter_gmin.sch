v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input transconductor} -400 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vf}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mnp L=1 W=1.315 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=outp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {1.24 units at L 1 for IIP3, gates on the coupling node} 170 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=Mpp L=1 W=5.262 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 lab=vf}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=outp}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 lab=vf}
T {1.24 units at L 1 for IIP3, gates on the coupling node} 170 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mnn L=1 W=1.315 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=outn}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {1.24 units at L 1 for IIP3, gates on the coupling node} 970 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=Mpn L=1 W=5.262 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l13 lab=vf}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l15 lab=outn}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l16 lab=vf}
T {1.24 units at L 1 for IIP3, gates on the coupling node} 970 -185 0 0 0.16 0.16 {}
