v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=iref}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=Rblp W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {2 kohm bleed, damps the input below the band} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 120 0 0 {name=Cinp model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 90 0 1 {name=l4 lab=gp}
C {devices/lab_pin.sym} 0 150 0 1 {name=l5 lab=inp}
T {5 pF, part of the input match, bottom plate on the pad side} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M1p L=0.15 W=240 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l6 lab=sp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l7 lab=gp}
C {devices/lab_pin.sym} 20 270 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l9 lab=vss}
T {50 fingers of 4.8 um, small Cgs keeps the match over corners} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=M2p L=0.15 W=240 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l10 lab=outp}
C {devices/lab_pin.sym} -20 360 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 390 0 1 {name=l12 lab=sp}
C {devices/lab_pin.sym} 20 360 0 1 {name=l13 lab=vss}
T {same fingers as M1} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rfp W=5.73 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=l14 lab=outp}
C {devices/lab_pin.sym} 0 510 0 1 {name=l15 lab=fp}
C {devices/lab_pin.sym} -20 480 0 0 {name=l16 lab=vss}
T {870 ohm, wide for absolute accuracy, sets match and gain} 40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cfp model=cap_mim_m3_1 W=13 L=13 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 1 {name=l17 lab=gp}
C {devices/lab_pin.sym} 0 630 0 1 {name=l18 lab=fp}
T {1.35 pF, blocks DC so the gate bias comes from Rb} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 720 0 0 {name=Rlp W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 690 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 0 750 0 1 {name=l20 lab=outp}
C {devices/lab_pin.sym} -20 720 0 0 {name=l21 lab=vss}
T {640 ohm in parallel with Ll, no gain below the band} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=Rbp W=0.69 L=2.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 810 0 1 {name=l22 lab=iref}
C {devices/lab_pin.sym} 0 870 0 1 {name=l23 lab=gp}
C {devices/lab_pin.sym} -20 840 0 0 {name=l24 lab=vss}
T {1.5 kohm, faster gate line for 0.1 dB of noise} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=Rbln W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l29 lab=inn}
C {devices/lab_pin.sym} 400 30 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l31 lab=vss}
T {2 kohm bleed, damps the input below the band} 440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 120 0 0 {name=Cinn model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 90 0 1 {name=l32 lab=gn}
C {devices/lab_pin.sym} 400 150 0 1 {name=l33 lab=inn}
T {5 pF, part of the input match, bottom plate on the pad side} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M1n L=0.15 W=240 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 210 0 1 {name=l34 lab=sn}
C {devices/lab_pin.sym} 380 240 0 0 {name=l35 lab=gn}
C {devices/lab_pin.sym} 420 270 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 420 240 0 1 {name=l37 lab=vss}
T {50 fingers of 4.8 um, small Cgs keeps the match over corners} 440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M2n L=0.15 W=240 nf=50 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 380 360 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 390 0 1 {name=l40 lab=sn}
C {devices/lab_pin.sym} 420 360 0 1 {name=l41 lab=vss}
T {same fingers as M1} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=Rfn W=5.73 L=14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 450 0 1 {name=l42 lab=outn}
C {devices/lab_pin.sym} 400 510 0 1 {name=l43 lab=fn}
C {devices/lab_pin.sym} 380 480 0 0 {name=l44 lab=vss}
T {870 ohm, wide for absolute accuracy, sets match and gain} 440 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cfn model=cap_mim_m3_1 W=13 L=13 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 1 {name=l45 lab=gn}
C {devices/lab_pin.sym} 400 630 0 1 {name=l46 lab=fn}
T {1.35 pF, blocks DC so the gate bias comes from Rb} 440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 720 0 0 {name=Rln W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 690 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 400 750 0 1 {name=l48 lab=outn}
C {devices/lab_pin.sym} 380 720 0 0 {name=l49 lab=vss}
T {640 ohm in parallel with Ll, no gain below the band} 440 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 840 0 0 {name=Rbn W=0.69 L=2.07 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 810 0 1 {name=l50 lab=iref}
C {devices/lab_pin.sym} 400 870 0 1 {name=l51 lab=gn}
C {devices/lab_pin.sym} 380 840 0 0 {name=l52 lab=vss}
T {1.5 kohm, faster gate line for 0.1 dB of noise} 440 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=Mr L=0.15 W=4.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 210 0 1 {name=l57 lab=iref}
C {devices/lab_pin.sym} 880 240 0 0 {name=l58 lab=iref}
C {devices/lab_pin.sym} 920 270 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 920 240 0 1 {name=l60 lab=vss}
T {M1 replica, one of its 50 fingers} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=Mc L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 370 0 1 {name=l61 lab=iref}
C {devices/lab_pin.sym} 880 400 0 0 {name=l62 lab=enb}
C {devices/lab_pin.sym} 920 430 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 400 0 1 {name=l64 lab=vss}
T {clamps the gate line in power-down, sinks the reference} 940 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 560 0 0 {name=Mi1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 530 0 1 {name=l65 lab=enb}
C {devices/lab_pin.sym} 880 560 0 0 {name=l66 lab=en}
C {devices/lab_pin.sym} 920 590 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 920 560 0 1 {name=l68 lab=vss}
T {enable inverter} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 680 0 0 {name=Mi2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 710 0 1 {name=l69 lab=enb}
C {devices/lab_pin.sym} 880 680 0 0 {name=l70 lab=en}
C {devices/lab_pin.sym} 920 650 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 920 680 0 1 {name=l72 lab=vdd}
T {enable inverter} 940 670 0 0 0.2 0.2 {}
