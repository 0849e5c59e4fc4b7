v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=iref}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=Mf L=0.35 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=out}
T {follower, well at source, gm near 4.5 mS for a 1 GHz pole into 0.5 pF} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=Mcs L=0.2 W=112 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=gcs}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 lab=vdd}
T {28 x replica for 0.55 mA, 0.37 mA at ss_cold for the ADC load, L 0.2 keeps Vdsat near 0.16 V} 40 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=Mr L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l9 lab=iref}
C {devices/lab_pin.sym} 380 -160 0 0 {name=l10 lab=iref}
C {devices/lab_pin.sym} 420 -190 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -160 0 1 {name=l12 lab=vdd}
T {replica, one finger of Mcs, takes the 20 uA reference} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -320 0 0 {name=Msw L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l13 lab=iref}
C {devices/lab_pin.sym} 380 -320 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l16 lab=vdd}
T {turns the current source off in power-down} 440 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=Mpd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l17 lab=out}
C {devices/lab_pin.sym} 380 160 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 420 190 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 160 0 1 {name=l20 lab=vss}
T {pulls the ADC input to vss in power-down} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=Mi1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l21 lab=enb}
C {devices/lab_pin.sym} 780 160 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} 820 190 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 820 160 0 1 {name=l24 lab=vss}
T {enable inverter} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=Mi2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l25 lab=enb}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 1 {name=l28 lab=vdd}
T {enable inverter} 840 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 320 0 0 {name=Cwo m=1 value=20f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 0 290 0 1 {name=l29 lab=out}
C {devices/lab_pin.sym} 0 350 0 1 {name=l30 lab=vss}
T {wire load estimate, buffer to macro edge} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rflt W=0.69 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l31 lab=iref}
C {devices/lab_pin.sym} 0 550 0 1 {name=l32 lab=gcs}
C {devices/lab_pin.sym} -20 520 0 0 {name=l33 lab=vss}
T {19 kohm, with Cflt keeps the replica and reference noise off the output above 6 MHz} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 520 0 0 {name=Cflt model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 490 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 400 550 0 1 {name=l35 lab=gcs}
T {1 pF to vdd, 25 ns with Rflt, settles inside the RF wait} 440 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -320 0 0 {name=Msw2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=l36 lab=gcs}
C {devices/lab_pin.sym} 1180 -320 0 0 {name=l37 lab=en}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l39 lab=vdd}
T {turns the current source off at once, ahead of the filter} 1240 -330 0 0 0.2 0.2 {}
