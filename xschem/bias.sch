v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta-multiplier bias} -400 -260 0 0 0.6 0.6 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=ilna}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=itail}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=ifold}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=imix}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=ibb1}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=ibb2}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=ibb3}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=ibb4}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=en_rf}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=rf_on}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
T {Beta multiplier} -40 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=gn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode, iref = 40 uA, L = 3 for matching} -20 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2A L=3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=gp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=gn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=ref_src}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vss}
T {K = 4, four copies of M1} 580 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M2B L=3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=gp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=gn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=ref_src}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=vss}
T {unit of M2} 1180 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M2C L=3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=gp}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=ref_src}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=vss}
T {unit of M2} 1780 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2D L=3 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=gn}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=ref_src}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vss}
T {unit of M2} -20 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 220 0 0 {name=R1 W=1.41 L=11.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 190 0 1 {name=l21 lab=ref_src}
C {devices/lab_pin.sym} 600 250 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 220 0 0 {name=l23 lab=vss}
T {sets iref, gm(M1) x R1 = 0.8 at every corner} 580 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=M3A L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l25 lab=gp}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l26 lab=gn}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l27 lab=vdd}
T {feeds M1, drain at an nfet diode like ilna} 1180 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=M3B L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 190 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1780 220 0 0 {name=l29 lab=gp}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l30 lab=gn}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l31 lab=vdd}
T {unit of M3} 1780 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M4A L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l33 lab=gp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=gp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l35 lab=vdd}
T {loop diode, L = 1 for matching} -20 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M4B L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 580 440 0 0 {name=l37 lab=gp}
C {devices/lab_pin.sym} 620 470 0 1 {name=l38 lab=gp}
C {devices/lab_pin.sym} 620 440 0 1 {name=l39 lab=vdd}
T {unit of M4} 580 355 0 0 0.2 0.2 {}
T {Sourcing outputs} -40 790 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=M5A L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} -20 950 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 20 980 0 1 {name=l42 lab=ilna}
C {devices/lab_pin.sym} 20 950 0 1 {name=l43 lab=vdd}
T {2.5 x M3, 100 uA into the LNA replica} -20 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 950 0 0 {name=M5B L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 580 950 0 0 {name=l45 lab=gp}
C {devices/lab_pin.sym} 620 980 0 1 {name=l46 lab=ilna}
C {devices/lab_pin.sym} 620 950 0 1 {name=l47 lab=vdd}
T {unit of M5} 580 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=M5C L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l49 lab=gp}
C {devices/lab_pin.sym} 1220 980 0 1 {name=l50 lab=ilna}
C {devices/lab_pin.sym} 1220 950 0 1 {name=l51 lab=vdd}
T {unit of M5} 1180 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 950 0 0 {name=M5D L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l53 lab=gp}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l54 lab=ilna}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l55 lab=vdd}
T {unit of M5} 1780 865 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1170 0 0 {name=M5E L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1140 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} -20 1170 0 0 {name=l57 lab=gp}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l58 lab=ilna}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l59 lab=vdd}
T {unit of M5} -20 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1170 0 0 {name=M6A L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1140 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 580 1170 0 0 {name=l61 lab=gf}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l62 lab=itail}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l63 lab=vdd}
T {five units of the flat diode M46, 100 uA into the tail replica} 580 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1170 0 0 {name=M6B L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1140 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l65 lab=gf}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l66 lab=itail}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l67 lab=vdd}
T {unit of M6} 1180 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1170 0 0 {name=M6C L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1140 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1780 1170 0 0 {name=l69 lab=gf}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l70 lab=itail}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l71 lab=vdd}
T {unit of M6} 1780 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1390 0 0 {name=M6D L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1360 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -20 1390 0 0 {name=l73 lab=gf}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l74 lab=itail}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l75 lab=vdd}
T {unit of M6} -20 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1390 0 0 {name=M6E L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1360 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 580 1390 0 0 {name=l77 lab=gf}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l78 lab=itail}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l79 lab=vdd}
T {unit of M6} 580 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1390 0 0 {name=M7A L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1360 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1180 1390 0 0 {name=l81 lab=gf}
C {devices/lab_pin.sym} 1220 1420 0 1 {name=l82 lab=imix}
C {devices/lab_pin.sym} 1220 1390 0 1 {name=l83 lab=vdd}
T {five units of M46 make 100 uA into the mixer gate line, W = 20 for Vds under it} 1180 1305 0 0 0.2 0.2 {}
T {Flat outputs} -40 1790 0 0 0.4 0.4 {}
T {The flat units feed the mixer and the buffers. Their current spreads 0.74 to 1.44 times
its tt value over the corners, against 0.66 to 1.66 times for iref, which stays with the
LNA because its match and noise follow gm.} 3600 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1950 0 0 {name=M47 L=1 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1920 0 1 {name=lf1 lab=vdd}
C {devices/lab_pin.sym} -20 1950 0 0 {name=lf2 lab=gp}
C {devices/lab_pin.sym} 20 1980 0 1 {name=lf3 lab=gv}
C {devices/lab_pin.sym} 20 1950 0 1 {name=lf4 lab=vdd}
T {copy of M3, 20 uA into the Vth reference} -20 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=M48 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1920 0 1 {name=lf5 lab=gv}
C {devices/lab_pin.sym} 580 1950 0 0 {name=lf6 lab=gv}
C {devices/lab_pin.sym} 620 1980 0 1 {name=lf7 lab=vss}
C {devices/lab_pin.sym} 620 1950 0 1 {name=lf8 lab=vss}
T {standard-Vt diode, its Vgs follows Vth over the corners} 580 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1950 0 0 {name=M41A L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1920 0 1 {name=lf9 lab=gf}
C {devices/lab_pin.sym} 1180 1950 0 0 {name=lf10 lab=gv}
C {devices/lab_pin.sym} 1220 1980 0 1 {name=lf11 lab=src_41a}
C {devices/lab_pin.sym} 1220 1950 0 1 {name=lf12 lab=vss}
T {flat unit: the Vgs of M48 less its own lvt Vgs across R41A, 20 uA at tt} 1180 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1950 0 0 {name=R41A W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1920 0 1 {name=lf13 lab=src_41a}
C {devices/lab_pin.sym} 1800 1980 0 1 {name=lf14 lab=vss}
C {devices/lab_pin.sym} 1780 1950 0 0 {name=lf15 lab=vss}
T {5.2 kohm at tt, high_po like every unit resistor} 1780 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1950 0 0 {name=M41B L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1920 0 1 {name=lf16 lab=gf}
C {devices/lab_pin.sym} 2380 1950 0 0 {name=lf17 lab=gv}
C {devices/lab_pin.sym} 2420 1980 0 1 {name=lf18 lab=src_41b}
C {devices/lab_pin.sym} 2420 1950 0 1 {name=lf19 lab=vss}
T {unit of M41} 2380 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1950 0 0 {name=R41B W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 1920 0 1 {name=lf20 lab=src_41b}
C {devices/lab_pin.sym} 3000 1980 0 1 {name=lf21 lab=vss}
C {devices/lab_pin.sym} 2980 1950 0 0 {name=lf22 lab=vss}
T {unit resistor of M41B} 2980 1865 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2170 0 0 {name=M40A L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2140 0 1 {name=lf23 lab=ifold}
C {devices/lab_pin.sym} -20 2170 0 0 {name=lf24 lab=gv}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lf25 lab=src_40a}
C {devices/lab_pin.sym} 20 2170 0 1 {name=lf26 lab=vss}
T {five flat units, 100 uA from the folding-source replica} -20 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2170 0 0 {name=R40A W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2140 0 1 {name=lf27 lab=src_40a}
C {devices/lab_pin.sym} 600 2200 0 1 {name=lf28 lab=vss}
C {devices/lab_pin.sym} 580 2170 0 0 {name=lf29 lab=vss}
T {unit resistor of M40A} 580 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2170 0 0 {name=M40B L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2140 0 1 {name=lf30 lab=ifold}
C {devices/lab_pin.sym} 1180 2170 0 0 {name=lf31 lab=gv}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=lf32 lab=src_40b}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=lf33 lab=vss}
T {unit of M40} 1180 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2170 0 0 {name=R40B W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2140 0 1 {name=lf34 lab=src_40b}
C {devices/lab_pin.sym} 1800 2200 0 1 {name=lf35 lab=vss}
C {devices/lab_pin.sym} 1780 2170 0 0 {name=lf36 lab=vss}
T {unit resistor of M40B} 1780 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2170 0 0 {name=M40C L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2140 0 1 {name=lf37 lab=ifold}
C {devices/lab_pin.sym} 2380 2170 0 0 {name=lf38 lab=gv}
C {devices/lab_pin.sym} 2420 2200 0 1 {name=lf39 lab=src_40c}
C {devices/lab_pin.sym} 2420 2170 0 1 {name=lf40 lab=vss}
T {unit of M40} 2380 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 2170 0 0 {name=R40C W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 2140 0 1 {name=lf41 lab=src_40c}
C {devices/lab_pin.sym} 3000 2200 0 1 {name=lf42 lab=vss}
C {devices/lab_pin.sym} 2980 2170 0 0 {name=lf43 lab=vss}
T {unit resistor of M40C} 2980 2085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2390 0 0 {name=M40D L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2360 0 1 {name=lf44 lab=ifold}
C {devices/lab_pin.sym} -20 2390 0 0 {name=lf45 lab=gv}
C {devices/lab_pin.sym} 20 2420 0 1 {name=lf46 lab=src_40d}
C {devices/lab_pin.sym} 20 2390 0 1 {name=lf47 lab=vss}
T {unit of M40} -20 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2390 0 0 {name=R40D W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2360 0 1 {name=lf48 lab=src_40d}
C {devices/lab_pin.sym} 600 2420 0 1 {name=lf49 lab=vss}
C {devices/lab_pin.sym} 580 2390 0 0 {name=lf50 lab=vss}
T {unit resistor of M40D} 580 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2390 0 0 {name=M40E L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2360 0 1 {name=lf51 lab=ifold}
C {devices/lab_pin.sym} 1180 2390 0 0 {name=lf52 lab=gv}
C {devices/lab_pin.sym} 1220 2420 0 1 {name=lf53 lab=src_40e}
C {devices/lab_pin.sym} 1220 2390 0 1 {name=lf54 lab=vss}
T {unit of M40} 1180 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2390 0 0 {name=R40E W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2360 0 1 {name=lf55 lab=src_40e}
C {devices/lab_pin.sym} 1800 2420 0 1 {name=lf56 lab=vss}
C {devices/lab_pin.sym} 1780 2390 0 0 {name=lf57 lab=vss}
T {unit resistor of M40E} 1780 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2390 0 0 {name=M42 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2360 0 1 {name=lf58 lab=ibb1}
C {devices/lab_pin.sym} 2380 2390 0 0 {name=lf59 lab=gv}
C {devices/lab_pin.sym} 2420 2420 0 1 {name=lf60 lab=src_42}
C {devices/lab_pin.sym} 2420 2390 0 1 {name=lf61 lab=vss}
T {flat unit, 20 uA} 2380 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 2390 0 0 {name=R42 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 2360 0 1 {name=lf62 lab=src_42}
C {devices/lab_pin.sym} 3000 2420 0 1 {name=lf63 lab=vss}
C {devices/lab_pin.sym} 2980 2390 0 0 {name=lf64 lab=vss}
T {unit resistor of M42} 2980 2305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2610 0 0 {name=M43 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2580 0 1 {name=lf65 lab=ibb2}
C {devices/lab_pin.sym} -20 2610 0 0 {name=lf66 lab=gv}
C {devices/lab_pin.sym} 20 2640 0 1 {name=lf67 lab=src_43}
C {devices/lab_pin.sym} 20 2610 0 1 {name=lf68 lab=vss}
T {flat unit, 20 uA} -20 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 2610 0 0 {name=R43 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 2580 0 1 {name=lf69 lab=src_43}
C {devices/lab_pin.sym} 600 2640 0 1 {name=lf70 lab=vss}
C {devices/lab_pin.sym} 580 2610 0 0 {name=lf71 lab=vss}
T {unit resistor of M43} 580 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 2610 0 0 {name=M44 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2580 0 1 {name=lf72 lab=ibb3}
C {devices/lab_pin.sym} 1180 2610 0 0 {name=lf73 lab=gv}
C {devices/lab_pin.sym} 1220 2640 0 1 {name=lf74 lab=src_44}
C {devices/lab_pin.sym} 1220 2610 0 1 {name=lf75 lab=vss}
T {flat unit, 20 uA} 1180 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 2610 0 0 {name=R44 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 2580 0 1 {name=lf76 lab=src_44}
C {devices/lab_pin.sym} 1800 2640 0 1 {name=lf77 lab=vss}
C {devices/lab_pin.sym} 1780 2610 0 0 {name=lf78 lab=vss}
T {unit resistor of M44} 1780 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2610 0 0 {name=M45 L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 2580 0 1 {name=lf79 lab=ibb4}
C {devices/lab_pin.sym} 2380 2610 0 0 {name=lf80 lab=gv}
C {devices/lab_pin.sym} 2420 2640 0 1 {name=lf81 lab=src_45}
C {devices/lab_pin.sym} 2420 2610 0 1 {name=lf82 lab=vss}
T {flat unit, 20 uA} 2380 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 2610 0 0 {name=R45 W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 2580 0 1 {name=lf83 lab=src_45}
C {devices/lab_pin.sym} 3000 2640 0 1 {name=lf84 lab=vss}
C {devices/lab_pin.sym} 2980 2610 0 0 {name=lf85 lab=vss}
T {unit resistor of M45} 2980 2525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2830 0 0 {name=M46A L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2800 0 1 {name=lf86 lab=vdd}
C {devices/lab_pin.sym} -20 2830 0 0 {name=lf87 lab=gf}
C {devices/lab_pin.sym} 20 2860 0 1 {name=lf88 lab=gf}
C {devices/lab_pin.sym} 20 2830 0 1 {name=lf89 lab=vdd}
T {flat diode, 20 uA a unit, wide for low Vdsat} -20 2745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2830 0 0 {name=M46B L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2800 0 1 {name=lf90 lab=vdd}
C {devices/lab_pin.sym} 580 2830 0 0 {name=lf91 lab=gf}
C {devices/lab_pin.sym} 620 2860 0 1 {name=lf92 lab=gf}
C {devices/lab_pin.sym} 620 2830 0 1 {name=lf93 lab=vdd}
T {unit of M46} 580 2745 0 0 0.2 0.2 {}
T {Power-down} -40 3440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=M13 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l181 lab=en}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l182 lab=enb}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l183 lab=vdd}
T {enable inverter} -20 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3600 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l184 lab=enb}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l185 lab=en}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l187 lab=vss}
T {enable inverter} 580 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3600 0 0 {name=M15 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l189 lab=en}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l190 lab=gp}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l191 lab=vdd}
T {clamps gp to vdd} 1180 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l192 lab=gn}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l193 lab=enb}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l195 lab=vss}
T {clamps gn to vss} 1780 3515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3820 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3790 0 1 {name=l196 lab=gv}
C {devices/lab_pin.sym} -20 3820 0 0 {name=l197 lab=enb}
C {devices/lab_pin.sym} 20 3850 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 20 3820 0 1 {name=l199 lab=vss}
T {clamps gv to vss, so every flat unit is off} -20 3735 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3820 0 0 {name=M49 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3790 0 1 {name=lf94 lab=vdd}
C {devices/lab_pin.sym} 580 3820 0 0 {name=lf95 lab=en}
C {devices/lab_pin.sym} 620 3850 0 1 {name=lf96 lab=gf}
C {devices/lab_pin.sym} 620 3820 0 1 {name=lf97 lab=vdd}
T {clamps gf to vdd} 580 3735 0 0 0.2 0.2 {}
T {Start-up} -40 3990 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4150 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4120 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -20 4150 0 0 {name=l201 lab=gp}
C {devices/lab_pin.sym} 20 4180 0 1 {name=l202 lab=sense}
C {devices/lab_pin.sym} 20 4150 0 1 {name=l203 lab=vdd}
T {pulls sense high once the loop runs} -20 4065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4150 0 0 {name=M18 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4120 0 1 {name=l204 lab=sense}
C {devices/lab_pin.sym} 580 4150 0 0 {name=l205 lab=gp}
C {devices/lab_pin.sym} 620 4180 0 1 {name=l206 lab=gn}
C {devices/lab_pin.sym} 620 4150 0 1 {name=l207 lab=vss}
T {pulls sense to gn while gp - gn is above Vt} 580 4065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 4150 0 0 {name=M31 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 4120 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1180 4150 0 0 {name=l209 lab=sense}
C {devices/lab_pin.sym} 1220 4180 0 1 {name=l210 lab=kick_gate}
C {devices/lab_pin.sym} 1220 4150 0 1 {name=l211 lab=vdd}
T {raises kick_gate while sense is near gn} 1180 4065 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4150 0 0 {name=M32 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 4120 0 1 {name=l212 lab=kick_gate}
C {devices/lab_pin.sym} 1780 4150 0 0 {name=l213 lab=sense}
C {devices/lab_pin.sym} 1820 4180 0 1 {name=l214 lab=gn}
C {devices/lab_pin.sym} 1820 4150 0 1 {name=l215 lab=vss}
T {ties kick_gate to gn once sense is high, so M20 sits at Vgs = 0} 1780 4065 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4370 0 0 {name=M19 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4340 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} -20 4370 0 0 {name=l217 lab=enb}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l218 lab=kick}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l219 lab=vdd}
T {opens the kick path only while en is high} -20 4285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4370 0 0 {name=M20 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 4340 0 1 {name=l220 lab=kick}
C {devices/lab_pin.sym} 580 4370 0 0 {name=l221 lab=kick_gate}
C {devices/lab_pin.sym} 620 4400 0 1 {name=l222 lab=gn}
C {devices/lab_pin.sym} 620 4370 0 1 {name=l223 lab=vss}
T {injects into gn until the loop runs} 580 4285 0 0 0.2 0.2 {}
T {Wire loads} -40 4590 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 4750 0 0 {name=C1 m=1 value=100f}
C {devices/lab_pin.sym} 0 4720 0 1 {name=l224 lab=ilna}
C {devices/lab_pin.sym} 0 4780 0 1 {name=l225 lab=vss}
T {wire load estimate, route across the macro} -20 4665 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4750 0 0 {name=C2 m=1 value=100f}
C {devices/lab_pin.sym} 600 4720 0 1 {name=l226 lab=itail}
C {devices/lab_pin.sym} 600 4780 0 1 {name=l227 lab=vss}
T {wire load estimate, route across the macro} 580 4665 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4750 0 0 {name=C3 m=1 value=100f}
C {devices/lab_pin.sym} 1200 4720 0 1 {name=l228 lab=ifold}
C {devices/lab_pin.sym} 1200 4780 0 1 {name=l229 lab=vss}
T {wire load estimate, route across the macro} 1180 4665 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4750 0 0 {name=C4 m=1 value=100f}
C {devices/lab_pin.sym} 1800 4720 0 1 {name=l230 lab=imix}
C {devices/lab_pin.sym} 1800 4780 0 1 {name=l231 lab=vss}
T {wire load estimate, route across the macro} 1780 4665 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 4970 0 0 {name=C5 m=1 value=100f}
C {devices/lab_pin.sym} 0 4940 0 1 {name=l232 lab=ibb1}
C {devices/lab_pin.sym} 0 5000 0 1 {name=l233 lab=vss}
T {wire load estimate, route across the macro} -20 4885 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 4970 0 0 {name=C6 m=1 value=100f}
C {devices/lab_pin.sym} 600 4940 0 1 {name=l234 lab=ibb2}
C {devices/lab_pin.sym} 600 5000 0 1 {name=l235 lab=vss}
T {wire load estimate, route across the macro} 580 4885 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 4970 0 0 {name=C7 m=1 value=100f}
C {devices/lab_pin.sym} 1200 4940 0 1 {name=l236 lab=ibb3}
C {devices/lab_pin.sym} 1200 5000 0 1 {name=l237 lab=vss}
T {wire load estimate, route across the macro} 1180 4885 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 4970 0 0 {name=C8 m=1 value=100f}
C {devices/lab_pin.sym} 1800 4940 0 1 {name=l238 lab=ibb4}
C {devices/lab_pin.sym} 1800 5000 0 1 {name=l239 lab=vss}
T {wire load estimate, route across the macro} 1780 4885 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 5190 0 0 {name=C9 m=1 value=20f}
C {devices/lab_pin.sym} 0 5160 0 1 {name=l240 lab=en}
C {devices/lab_pin.sym} 0 5220 0 1 {name=l241 lab=vss}
T {wire load estimate} -20 5105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1390 0 0 {name=M7B L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1360 0 1 {name=l7bd lab=vdd}
C {devices/lab_pin.sym} 1780 1390 0 0 {name=l7bg lab=gf}
C {devices/lab_pin.sym} 1820 1420 0 1 {name=l7bo lab=imix}
C {devices/lab_pin.sym} 1820 1390 0 1 {name=l7bb lab=vdd}
T {unit of M7} 1780 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1390 0 0 {name=M7C L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1360 0 1 {name=l7cd lab=vdd}
C {devices/lab_pin.sym} 2380 1390 0 0 {name=l7cg lab=gf}
C {devices/lab_pin.sym} 2420 1420 0 1 {name=l7co lab=imix}
C {devices/lab_pin.sym} 2420 1390 0 1 {name=l7cb lab=vdd}
T {unit of M7} 2380 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 1390 0 0 {name=M7D L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 1360 0 1 {name=l7dd lab=vdd}
C {devices/lab_pin.sym} 2980 1390 0 0 {name=l7dg lab=gf}
C {devices/lab_pin.sym} 3020 1420 0 1 {name=l7do lab=imix}
C {devices/lab_pin.sym} 3020 1390 0 1 {name=l7db lab=vdd}
T {unit of M7} 2980 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1390 0 0 {name=M7E L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 1360 0 1 {name=l7ed lab=vdd}
C {devices/lab_pin.sym} 3580 1390 0 0 {name=l7eg lab=gf}
C {devices/lab_pin.sym} 3620 1420 0 1 {name=l7eo lab=imix}
C {devices/lab_pin.sym} 3620 1390 0 1 {name=l7eb lab=vdd}
T {unit of M7} 3580 1305 0 0 0.2 0.2 {}
T {RF enable} -40 5440 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5570 0 1 {name=lrf1 lab=rf_nand}
C {devices/lab_pin.sym} -20 5600 0 0 {name=lrf2 lab=en}
C {devices/lab_pin.sym} 20 5630 0 1 {name=lrf3 lab=rf_mid}
C {devices/lab_pin.sym} 20 5600 0 1 {name=lrf4 lab=vss}
T {NAND of en and en_rf, so the RF blocks never run without the bias} -20 5515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5600 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 5570 0 1 {name=lrf5 lab=rf_mid}
C {devices/lab_pin.sym} 580 5600 0 0 {name=lrf6 lab=en_rf}
C {devices/lab_pin.sym} 620 5630 0 1 {name=lrf7 lab=vss}
C {devices/lab_pin.sym} 620 5600 0 1 {name=lrf8 lab=vss}
T {NAND of en and en_rf} 580 5515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5600 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 5570 0 1 {name=lrf9 lab=vdd}
C {devices/lab_pin.sym} 1180 5600 0 0 {name=lrf10 lab=en}
C {devices/lab_pin.sym} 1220 5630 0 1 {name=lrf11 lab=rf_nand}
C {devices/lab_pin.sym} 1220 5600 0 1 {name=lrf12 lab=vdd}
T {NAND of en and en_rf} 1180 5515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 5600 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 5570 0 1 {name=lrf13 lab=vdd}
C {devices/lab_pin.sym} 1780 5600 0 0 {name=lrf14 lab=en_rf}
C {devices/lab_pin.sym} 1820 5630 0 1 {name=lrf15 lab=rf_nand}
C {devices/lab_pin.sym} 1820 5600 0 1 {name=lrf16 lab=vdd}
T {NAND of en and en_rf} 1780 5515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5820 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 5790 0 1 {name=lrf17 lab=vdd}
C {devices/lab_pin.sym} -20 5820 0 0 {name=lrf18 lab=rf_nand}
C {devices/lab_pin.sym} 20 5850 0 1 {name=lrf19 lab=rf_on}
C {devices/lab_pin.sym} 20 5820 0 1 {name=lrf20 lab=vdd}
T {output inverter, drives the enables of six blocks} -20 5735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 5820 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 5790 0 1 {name=lrf21 lab=rf_on}
C {devices/lab_pin.sym} 580 5820 0 0 {name=lrf22 lab=rf_nand}
C {devices/lab_pin.sym} 620 5850 0 1 {name=lrf23 lab=vss}
C {devices/lab_pin.sym} 620 5820 0 1 {name=lrf24 lab=vss}
T {output inverter} 580 5735 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 5850 0 0 {name=C10 m=1 value=100f}
C {devices/lab_pin.sym} 1200 5820 0 1 {name=lrf40 lab=rf_on}
C {devices/lab_pin.sym} 1200 5880 0 1 {name=lrf41 lab=vss}
T {wire load estimate, route across the macro} 1180 5735 0 0 0.2 0.2 {}
