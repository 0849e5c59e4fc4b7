v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder node 3} -400 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=n}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=fc4}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=fc3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=fc2}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=fc1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=fc0}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vf}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mnap L=0.7 W=0.966 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=p}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {common mode with b3, a3 + b3 = 2.4 units, a3 - b3 = 0.08 damps the node for IIP3} 170 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=Mpap L=0.7 W=3.863 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 lab=vf}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=p}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=p}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 lab=vf}
T {common mode with b3, a3 + b3 = 2.4 units, a3 - b3 = 0.08 damps the node for IIP3} 170 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mnbp L=0.7 W=0.906 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l9 lab=p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=n}
C {devices/lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {cross inverter, with a3 sets the node loss} 970 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -160 0 0 {name=Mpbp L=0.7 W=3.625 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l13 lab=vf}
C {devices/lab_pin.sym} 780 -160 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l15 lab=p}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l16 lab=vf}
T {cross inverter, with a3 sets the node loss} 970 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=Mnan L=0.7 W=0.966 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l17 lab=n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=n}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l20 lab=vss}
T {common mode with b3, a3 + b3 = 2.4 units, a3 - b3 = 0.08 damps the node for IIP3} 1770 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -160 0 0 {name=Mpan L=0.7 W=3.863 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -190 0 1 {name=l21 lab=vf}
C {devices/lab_pin.sym} 1580 -160 0 0 {name=l22 lab=n}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l23 lab=n}
C {devices/lab_pin.sym} 1620 -160 0 1 {name=l24 lab=vf}
T {common mode with b3, a3 + b3 = 2.4 units, a3 - b3 = 0.08 damps the node for IIP3} 1770 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=Mnbn L=0.7 W=0.906 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l25 lab=n}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=p}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l28 lab=vss}
T {cross inverter, with a3 sets the node loss} 2570 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -160 0 0 {name=Mpbn L=0.7 W=3.625 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l29 lab=vf}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l30 lab=p}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l31 lab=n}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l32 lab=vf}
T {cross inverter, with a3 sets the node loss} 2570 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=Cb0p model=cap_mim_m3_1 W=2.39 L=2.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l33 lab=p}
C {devices/lab_pin.sym} 0 430 0 1 {name=l34 lab=b0p}
T {bit 0, 12.9 fF, one step of the code} 170 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Ms0p L=0.15 W=0.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l35 lab=b0p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l36 lab=fc0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l38 lab=vss}
T {bit switch, least width} 170 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=Cb1p model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l39 lab=p}
C {devices/lab_pin.sym} 800 430 0 1 {name=l40 lab=b1p}
T {bit 1, 25.9 fF} 970 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=Ms1p L=0.15 W=0.96 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l41 lab=b1p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l42 lab=fc1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 600 0 1 {name=l44 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 970 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=Cb2p model=cap_mim_m3_1 W=4.93 L=4.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 370 0 1 {name=l45 lab=p}
C {devices/lab_pin.sym} 1600 430 0 1 {name=l46 lab=b2p}
T {bit 2, 51.7 fF} 1770 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Ms2p L=0.15 W=1.91 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l47 lab=b2p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l48 lab=fc2}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l50 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 1770 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=Cb3p model=cap_mim_m3_1 W=7.04 L=7.04 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 1 {name=l51 lab=p}
C {devices/lab_pin.sym} 2400 430 0 1 {name=l52 lab=b3p}
T {bit 3, 103.4 fF} 2570 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=Ms3p L=0.15 W=3.83 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l53 lab=b3p}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l54 lab=fc3}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l56 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 2570 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 400 0 0 {name=Cb4p model=cap_mim_m3_1 W=10.02 L=10.02 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 370 0 1 {name=l57 lab=p}
C {devices/lab_pin.sym} 3200 430 0 1 {name=l58 lab=b4p}
T {bit 4, 206.8 fF} 3370 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=Ms4p L=0.15 W=7.65 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l59 lab=b4p}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l60 lab=fc4}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l62 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 3370 575 0 0 0.16 0.16 {}
C {devices/capa.sym} 4000 400 0 0 {name=Cwp value=8f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4000 370 0 1 {name=l63 lab=p}
C {devices/lab_pin.sym} 4000 430 0 1 {name=l64 lab=vss}
T {estimate: node wiring and bank routing, 8 fF} 4170 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cb0n model=cap_mim_m3_1 W=2.39 L=2.39 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l65 lab=n}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l66 lab=b0n}
T {bit 0, 12.9 fF, one step of the code} 170 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=Ms0n L=0.15 W=0.48 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l67 lab=b0n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l68 lab=fc0}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l70 lab=vss}
T {bit switch, least width} 170 1175 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1000 0 0 {name=Cb1n model=cap_mim_m3_1 W=3.45 L=3.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l71 lab=n}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l72 lab=b1n}
T {bit 1, 25.9 fF} 970 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=Ms1n L=0.15 W=0.96 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l73 lab=b1n}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l74 lab=fc1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l76 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 970 1175 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1000 0 0 {name=Cb2n model=cap_mim_m3_1 W=4.93 L=4.93 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l77 lab=n}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l78 lab=b2n}
T {bit 2, 51.7 fF} 1770 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=Ms2n L=0.15 W=1.91 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l79 lab=b2n}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l80 lab=fc2}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l82 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 1770 1175 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1000 0 0 {name=Cb3n model=cap_mim_m3_1 W=7.04 L=7.04 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 970 0 1 {name=l83 lab=n}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l84 lab=b3n}
T {bit 3, 103.4 fF} 2570 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=Ms3n L=0.15 W=3.83 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l85 lab=b3n}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l86 lab=fc3}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l88 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 2570 1175 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 1000 0 0 {name=Cb4n model=cap_mim_m3_1 W=10.02 L=10.02 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 970 0 1 {name=l89 lab=n}
C {devices/lab_pin.sym} 3200 1030 0 1 {name=l90 lab=b4n}
T {bit 4, 206.8 fF} 3370 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=Ms4n L=0.15 W=7.65 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l91 lab=b4n}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l92 lab=fc4}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l94 lab=vss}
T {bit switch, Q near 20 at 270 MHz at ss_hot} 3370 1175 0 0 0.16 0.16 {}
C {devices/capa.sym} 4000 1000 0 0 {name=Cwn value=8f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4000 970 0 1 {name=l95 lab=n}
C {devices/lab_pin.sym} 4000 1030 0 1 {name=l96 lab=vss}
T {estimate: node wiring and bank routing, 8 fF} 4170 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 1600 0 0 {name=Rd W=0.35 L=115.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l97 lab=p}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l98 lab=n}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l99 lab=vss}
T {116 kohm across the node, evens the node Q over the corners and holds the inner swing down for IIP3} 170 1575 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 400 0 0 {name=Cfp model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 370 0 1 {name=l201 lab=p}
C {devices/lab_pin.sym} 4800 430 0 1 {name=l202 lab=vss}
T {fixed part, 10.1 fF, predistorts the low codes for the slower mixer pole} 4970 375 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4800 1000 0 0 {name=Cfn model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4800 970 0 1 {name=l203 lab=n}
C {devices/lab_pin.sym} 4800 1030 0 1 {name=l204 lab=vss}
T {fixed part, 10.1 fF, predistorts the low codes for the slower mixer pole} 4970 975 0 0 0.16 0.16 {}
