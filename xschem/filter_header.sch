v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter rail header} -400 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=rf_on}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vf}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=Mh L=0.15 W=800 nf=160 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=rf_onb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vf}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {rail header, hvt for leakage, 38 mV drop at ff_hot with 4.2 mA} 170 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mip L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=rf_on}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=rf_onb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=vdd}
T {enable inverter, turns the header off} 970 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Min L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l9 lab=rf_onb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=rf_on}
C {devices/lab_pin.sym} 820 230 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l12 lab=vss}
T {enable inverter, charges the 1.3 pF header gate in a few ns} 970 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mpd L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 lab=vf}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=rf_onb}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=vss}
T {discharges the rail in power-down} 1770 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cdec model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 lab=vf}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
T {rail decoupling, 1 pF} 170 375 0 0 0.16 0.16 {}
C {devices/capa.sym} 800 400 0 0 {name=Cwvf value=50f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 800 370 0 1 {name=l19 lab=vf}
C {devices/lab_pin.sym} 800 430 0 1 {name=l20 lab=vss}
T {estimate: rail wiring to both channels} 970 375 0 0 0.16 0.16 {}
