v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Filter coupling and bias} -400 -400 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=gp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=gn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=n5p}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=n5n}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=settle}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vf}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mnr L=1 W=0.636 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=trip}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=trip}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {trip-point replica of the input cell, biases its gates} 170 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -160 0 0 {name=Mpr L=1 W=2.546 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l5 lab=vf}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=trip}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=trip}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l8 lab=vf}
T {trip-point replica of the input cell, biases its gates} 170 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4800 0 0 0 {name=Mnb L=1 W=3.182 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l9 lab=trip}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l10 lab=trip}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l11 lab=bsn}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l12 lab=vss}
T {boost replica, 3 units, charges both input coupling caps within the settle time} 4970 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 -160 0 0 {name=Mpb L=1 W=12.73 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4820 -190 0 1 {name=l13 lab=bsp}
C {devices/lab_pin.sym} 4780 -160 0 0 {name=l14 lab=trip}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l15 lab=trip}
C {devices/lab_pin.sym} 4820 -160 0 1 {name=l16 lab=vf}
T {boost replica, 3 units, charges both input coupling caps within the settle time} 4970 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 0 0 0 {name=Mnbs L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -30 0 1 {name=l17 lab=bsn}
C {devices/lab_pin.sym} 5580 0 0 0 {name=l18 lab=settle}
C {devices/lab_pin.sym} 5620 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 5620 0 0 1 {name=l20 lab=vss}
T {enables the boost replica} 5770 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -160 0 0 {name=Mpbs L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -190 0 1 {name=l21 lab=vf}
C {devices/lab_pin.sym} 5580 -160 0 0 {name=l22 lab=settleb}
C {devices/lab_pin.sym} 5620 -130 0 1 {name=l23 lab=bsp}
C {devices/lab_pin.sym} 5620 -160 0 1 {name=l24 lab=vf}
T {enables the boost replica} 5770 -185 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=Cinp model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l25 lab=inp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l26 lab=gp}
T {1.5 pF, 6 % loss into the input gates} 970 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=Cinn model=cap_mim_m3_1 W=27.24 L=27.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 1 {name=l27 lab=inn}
C {devices/lab_pin.sym} 800 230 0 1 {name=l28 lab=gn}
T {1.5 pF, 6 % loss into the input gates} 970 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=Rgp W=0.35 L=1760 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l29 lab=trip}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l30 lab=gp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l31 lab=vss}
T {1.75 Mohm, 0.06 MHz corner with Cinp} 1770 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=Rgn W=0.35 L=1760 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 1 {name=l32 lab=trip}
C {devices/lab_pin.sym} 1600 230 0 1 {name=l33 lab=gn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l34 lab=vss}
T {1.75 Mohm, 0.06 MHz corner with Cinp} 1770 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=Coutp model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l35 lab=n5p}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l36 lab=outp}
T {2 pF, 2.5 % loss into the buffer gate} 2570 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 200 0 0 {name=Coutn model=cap_mim_m3_1 W=31.47 L=31.47 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 170 0 1 {name=l37 lab=n5n}
C {devices/lab_pin.sym} 2400 230 0 1 {name=l38 lab=outn}
T {2 pF, 2.5 % loss into the buffer gate} 2570 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=Rcp W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l39 lab=inp}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l40 lab=mixcm}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l41 lab=vss}
T {220 kohm to the mixer common mode, 0.05 dB load on Rm} 3370 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=Rcn W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 170 0 1 {name=l42 lab=inn}
C {devices/lab_pin.sym} 3200 230 0 1 {name=l43 lab=mixcm}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l44 lab=vss}
T {220 kohm to the mixer common mode, 0.05 dB load on Rm} 3370 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=Rop W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -30 0 1 {name=l45 lab=mixcm}
C {devices/lab_pin.sym} 4000 30 0 1 {name=l46 lab=outp}
C {devices/lab_pin.sym} 3980 0 0 0 {name=l47 lab=vss}
T {1.19 Mohm, 0.07 MHz corner with Coutp} 4170 -25 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 4000 200 0 0 {name=Ron W=0.35 L=1200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 170 0 1 {name=l48 lab=mixcm}
C {devices/lab_pin.sym} 4000 230 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 3980 200 0 0 {name=l50 lab=vss}
T {1.19 Mohm, 0.07 MHz corner with Coutp} 4170 175 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=Msgp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l51 lab=gp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l52 lab=settle}
C {devices/lab_pin.sym} 20 630 0 1 {name=l53 lab=trip}
C {devices/lab_pin.sym} 20 600 0 1 {name=l54 lab=vss}
T {shorts Rgp while settle is high} 170 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=Msgpp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l55 lab=trip}
C {devices/lab_pin.sym} 780 600 0 0 {name=l56 lab=settleb}
C {devices/lab_pin.sym} 820 630 0 1 {name=l57 lab=gp}
C {devices/lab_pin.sym} 820 600 0 1 {name=l58 lab=vf}
T {shorts Rgp while settle is high} 970 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Msgn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l59 lab=gn}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l60 lab=settle}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l61 lab=trip}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l62 lab=vss}
T {shorts Rgn while settle is high} 1770 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=Msgnp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l63 lab=trip}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l64 lab=settleb}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l65 lab=gn}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l66 lab=vf}
T {shorts Rgn while settle is high} 2570 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=Msop L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l67 lab=outp}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l68 lab=settle}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l69 lab=inp}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l70 lab=vss}
T {ties the buffer gate to the mixer node while settle is high} 3370 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=Mson L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 1 {name=l71 lab=outn}
C {devices/lab_pin.sym} 3980 600 0 0 {name=l72 lab=settle}
C {devices/lab_pin.sym} 4020 630 0 1 {name=l73 lab=inn}
C {devices/lab_pin.sym} 4020 600 0 1 {name=l74 lab=vss}
T {ties the buffer gate to the mixer node while settle is high} 4170 575 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mip L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l75 lab=vf}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l76 lab=settle}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l77 lab=settleb}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l78 lab=vf}
T {settle inverter} 170 975 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Min L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l79 lab=settleb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l80 lab=settle}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l82 lab=vss}
T {settle inverter} 970 975 0 0 0.16 0.16 {}
C {devices/capa.sym} 1600 1000 0 0 {name=Cwgp value=5f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1600 970 0 1 {name=l83 lab=gp}
C {devices/lab_pin.sym} 1600 1030 0 1 {name=l84 lab=vss}
T {estimate: input gate wiring} 1770 975 0 0 0.16 0.16 {}
C {devices/capa.sym} 2400 1000 0 0 {name=Cwgn value=5f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 2400 970 0 1 {name=l85 lab=gn}
C {devices/lab_pin.sym} 2400 1030 0 1 {name=l86 lab=vss}
T {estimate: input gate wiring} 2570 975 0 0 0.16 0.16 {}
C {devices/capa.sym} 3200 1000 0 0 {name=Cwoutp value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 3200 970 0 1 {name=l87 lab=outp}
C {devices/lab_pin.sym} 3200 1030 0 1 {name=l88 lab=vss}
T {estimate: buffer gate wiring} 3370 975 0 0 0.16 0.16 {}
C {devices/capa.sym} 4000 1000 0 0 {name=Cwoutn value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 4000 970 0 1 {name=l89 lab=outn}
C {devices/lab_pin.sym} 4000 1030 0 1 {name=l90 lab=vss}
T {estimate: buffer gate wiring} 4170 975 0 0 0.16 0.16 {}
