v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -760 -1040 0 0 0.3 0.3 {}
C {devices/ipin.sym} -700 -900 0 0 {name=p1 lab=rfp}
C {devices/ipin.sym} -700 -860 0 0 {name=p2 lab=rfn}
C {devices/ipin.sym} -700 -820 0 0 {name=p3 lab=loip}
C {devices/ipin.sym} -700 -780 0 0 {name=p4 lab=loin}
C {devices/ipin.sym} -700 -740 0 0 {name=p5 lab=loqp}
C {devices/ipin.sym} -700 -700 0 0 {name=p6 lab=loqn}
C {devices/opin.sym} -700 -660 0 0 {name=p7 lab=bbip}
C {devices/opin.sym} -700 -620 0 0 {name=p8 lab=bbin}
C {devices/opin.sym} -700 -580 0 0 {name=p9 lab=bbqp}
C {devices/opin.sym} -700 -540 0 0 {name=p10 lab=bbqn}
C {devices/ipin.sym} -700 -500 0 0 {name=p11 lab=en}
C {devices/ipin.sym} -700 -460 0 0 {name=p12 lab=itail}
C {devices/ipin.sym} -700 -420 0 0 {name=p13 lab=ifold}
C {devices/ipin.sym} -700 -380 0 0 {name=p14 lab=imix}
C {devices/iopin.sym} -700 -340 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -700 -300 0 0 {name=p16 lab=vss}
T {RF coupling and gm pair} -60 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -900 0 0 {name=Cinp model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -930 0 1 {name=l1 lab=gatep}
C {devices/lab_pin.sym} 0 -870 0 1 {name=l2 lab=rfp}
T {2 pF, ten times the gm gate} 170 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=Cinn model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -730 0 1 {name=l3 lab=gaten}
C {devices/lab_pin.sym} 0 -670 0 1 {name=l4 lab=rfn}
T {2 pF, ten times the gm gate} 170 -725 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=Rgp W=0.69 L=20.09 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l5 lab=imix}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l6 lab=gatep}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l7 lab=vss}
T {10 kohm gate feed, 20 ns with Cinp} 170 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=Rgn W=0.69 L=20.09 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l8 lab=imix}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l9 lab=gaten}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=vss}
T {10 kohm gate feed, 20 ns with Cinn} 170 -325 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=Mgp L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l11 lab=fp}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l12 lab=gatep_s}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l13 lab=sp}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l14 lab=vss}
T {2 mA at 17 uA/um, gm near 28 mS, Vds 0.5 V with the lifted gate} 170 -125 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=Mgn L=0.15 W=120 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l15 lab=fn}
C {devices/lab_pin.sym} -20 100 0 0 {name=l16 lab=gaten_s}
C {devices/lab_pin.sym} 20 130 0 1 {name=l17 lab=sn}
C {devices/lab_pin.sym} 20 100 0 1 {name=l18 lab=vss}
T {2 mA at 17 uA/um, gm near 28 mS, Vds 0.5 V with the lifted gate} 170 75 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mtp L=0.3 W=2.75 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=sp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=itail}
C {devices/lab_pin.sym} 20 330 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l22 lab=vss}
T {2 mA, 20 units of Mrt, one tail half for each side} 170 275 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=Mtn L=0.3 W=2.75 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l19n lab=sn}
C {devices/lab_pin.sym} -20 500 0 0 {name=l20n lab=itail}
C {devices/lab_pin.sym} 20 530 0 1 {name=l21n lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l22n lab=vss}
T {2 mA, 20 units of Mrt, one tail half for each side} 170 475 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=Rdeg W=4 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 1 {name=ldg1 lab=sp}
C {devices/lab_pin.sym} 0 730 0 1 {name=ldg2 lab=sn}
C {devices/lab_pin.sym} -20 700 0 0 {name=ldg3 lab=vss}
T {590 ohm degeneration between the tail halves, no DC across it, gm R / 2 near 8} 170 675 0 0 0.16 0.16 {}
T {Folding sources and quads} 840 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -900 0 0 {name=Mfp L=0.3 W=6 nf=2 mult=57 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l24 lab=ifold}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l25 lab=fp}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l26 lab=vdd}
T {2.9 mA in 57 units of Mrf, 0.9 mA left for the switches, hvt for leakage at Vgs = 0, L 0.3 halves the pull of the LO on F} 1070 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -700 0 0 {name=Mfn L=0.3 W=6 nf=2 mult=57 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 880 -700 0 0 {name=l28 lab=ifold}
C {devices/lab_pin.sym} 920 -670 0 1 {name=l29 lab=fn}
C {devices/lab_pin.sym} 920 -700 0 1 {name=l30 lab=vdd}
T {2.9 mA in 57 units of Mrf, 0.9 mA left for the switches, hvt for leakage at Vgs = 0, L 0.3 halves the pull of the LO on F} 1070 -725 0 0 0.16 0.16 {}
T {I quad} 840 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=Mip1 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l31 lab=fp}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l32 lab=lo_ip}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l33 lab=bbip}
C {devices/lab_pin.sym} 920 -500 0 1 {name=l34 lab=fp}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=Mip2 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l35 lab=fp}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l36 lab=lo_in}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l37 lab=bbin}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l38 lab=fp}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 -325 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=Min1 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l39 lab=fn}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l40 lab=lo_in}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l41 lab=bbip}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l42 lab=fn}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 -125 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=Min2 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 1 {name=l43 lab=fn}
C {devices/lab_pin.sym} 880 100 0 0 {name=l44 lab=lo_ip}
C {devices/lab_pin.sym} 920 130 0 1 {name=l45 lab=bbin}
C {devices/lab_pin.sym} 920 100 0 1 {name=l46 lab=fn}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 75 0 0 0.16 0.16 {}
T {Q quad} 840 310 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 380 0 0 {name=Mqp1 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 1 {name=l47 lab=fp}
C {devices/lab_pin.sym} 880 380 0 0 {name=l48 lab=lo_qp}
C {devices/lab_pin.sym} 920 410 0 1 {name=l49 lab=bbqp}
C {devices/lab_pin.sym} 920 380 0 1 {name=l50 lab=fp}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 355 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 580 0 0 {name=Mqp2 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l51 lab=fp}
C {devices/lab_pin.sym} 880 580 0 0 {name=l52 lab=lo_qn}
C {devices/lab_pin.sym} 920 610 0 1 {name=l53 lab=bbqn}
C {devices/lab_pin.sym} 920 580 0 1 {name=l54 lab=fp}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 555 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=Mqn1 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l55 lab=fn}
C {devices/lab_pin.sym} 880 780 0 0 {name=l56 lab=lo_qn}
C {devices/lab_pin.sym} 920 810 0 1 {name=l57 lab=bbqp}
C {devices/lab_pin.sym} 920 780 0 1 {name=l58 lab=fn}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 755 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 980 0 0 {name=Mqn2 L=0.18 W=72 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 950 0 1 {name=l59 lab=fn}
C {devices/lab_pin.sym} 880 980 0 0 {name=l60 lab=lo_qp}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l61 lab=bbqn}
C {devices/lab_pin.sym} 920 980 0 1 {name=l62 lab=fn}
T {72 um, commutates 1.4 mA at ff_hot, L = 0.18 for low gds, well on its F node} 1070 955 0 0 0.16 0.16 {}
T {LO coupling} 1740 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -900 0 0 {name=Clo1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -930 0 1 {name=l63 lab=lo_ip}
C {devices/lab_pin.sym} 1800 -870 0 1 {name=l64 lab=loip}
T {2 pF, passes 92 % of the LO to two gates} 1970 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -700 0 0 {name=Rlo1 W=0.69 L=9.49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -730 0 1 {name=l65 lab=sw_bias}
C {devices/lab_pin.sym} 1800 -670 0 1 {name=l66 lab=lo_ip}
C {devices/lab_pin.sym} 1780 -700 0 0 {name=l67 lab=vss}
T {5 kohm, 10 ns with the coupling cap} 1970 -725 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -500 0 0 {name=Clo2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -530 0 1 {name=l68 lab=lo_in}
C {devices/lab_pin.sym} 1800 -470 0 1 {name=l69 lab=loin}
T {2 pF, passes 92 % of the LO to two gates} 1970 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -300 0 0 {name=Rlo2 W=0.69 L=9.49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l70 lab=sw_bias}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l71 lab=lo_in}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l72 lab=vss}
T {5 kohm, 10 ns with the coupling cap} 1970 -325 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=Clo3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l73 lab=lo_qp}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l74 lab=loqp}
T {2 pF, passes 92 % of the LO to two gates} 1970 -125 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=Rlo3 W=0.69 L=9.49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 70 0 1 {name=l75 lab=sw_bias}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l76 lab=lo_qp}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l77 lab=vss}
T {5 kohm, 10 ns with the coupling cap} 1970 75 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=Clo4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l78 lab=lo_qn}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l79 lab=loqn}
T {2 pF, passes 92 % of the LO to two gates} 1970 275 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1800 500 0 0 {name=Rlo4 W=0.69 L=9.49 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 470 0 1 {name=l80 lab=sw_bias}
C {devices/lab_pin.sym} 1800 530 0 1 {name=l81 lab=lo_qn}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l82 lab=vss}
T {5 kohm, 10 ns with the coupling cap} 1970 475 0 0 0.16 0.16 {}
T {Baseband loads} 2640 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -900 0 0 {name=Rm1 W=3 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -930 0 1 {name=l83 lab=bbip}
C {devices/lab_pin.sym} 2700 -870 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2680 -900 0 0 {name=l85 lab=vss}
T {1.4 kohm, 0.57 V at 0.41 mA, 3 um for head matching} 2870 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -700 0 0 {name=Cm1 model=cap_mim_m3_1 W=9.1 L=9.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -730 0 1 {name=l86 lab=bbip}
C {devices/lab_pin.sym} 2700 -670 0 1 {name=l87 lab=vss}
T {0.18 pF, pole near 480 MHz with the buffer and switches} 2870 -725 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -500 0 0 {name=Rm2 W=3 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -530 0 1 {name=l88 lab=bbin}
C {devices/lab_pin.sym} 2700 -470 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l90 lab=vss}
T {1.4 kohm, 0.57 V at 0.41 mA, 3 um for head matching} 2870 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -300 0 0 {name=Cm2 model=cap_mim_m3_1 W=9.1 L=9.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 -330 0 1 {name=l91 lab=bbin}
C {devices/lab_pin.sym} 2700 -270 0 1 {name=l92 lab=vss}
T {0.18 pF, pole near 480 MHz with the buffer and switches} 2870 -325 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2700 -100 0 0 {name=Rm3 W=3 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -130 0 1 {name=l93 lab=bbqp}
C {devices/lab_pin.sym} 2700 -70 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l95 lab=vss}
T {1.4 kohm, 0.57 V at 0.41 mA, 3 um for head matching} 2870 -125 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 100 0 0 {name=Cm3 model=cap_mim_m3_1 W=9.1 L=9.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 70 0 1 {name=l96 lab=bbqp}
C {devices/lab_pin.sym} 2700 130 0 1 {name=l97 lab=vss}
T {0.18 pF, pole near 480 MHz with the buffer and switches} 2870 75 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 2700 300 0 0 {name=Rm4 W=3 L=11.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 270 0 1 {name=l98 lab=bbqn}
C {devices/lab_pin.sym} 2700 330 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l100 lab=vss}
T {1.4 kohm, 0.57 V at 0.41 mA, 3 um for head matching} 2870 275 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 500 0 0 {name=Cm4 model=cap_mim_m3_1 W=9.1 L=9.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 470 0 1 {name=l101 lab=bbqn}
C {devices/lab_pin.sym} 2700 530 0 1 {name=l102 lab=vss}
T {0.18 pF, pole near 480 MHz with the buffer and switches} 2870 475 0 0 0.16 0.16 {}
T {F-node resonator} 2640 710 0 0 0.25 0.25 {}
C {devices/ind.sym} 2700 780 0 0 {name=Lf value=4.5n m=1 footprint=1206 device=inductor}
C {devices/lab_pin.sym} 2700 750 0 1 {name=l103 lab=fp}
C {devices/lab_pin.sym} 2700 810 0 1 {name=l104 lab=fl1}
T {lumped inductor model, 4.5 nH across F+ and F-, resonates the F nodes with the well and spiral estimates} 2870 755 0 0 0.16 0.16 {}
C {devices/res.sym} 2700 980 0 0 {name=Rlf value=15.9 m=1 footprint=1206 device=resistor}
C {devices/lab_pin.sym} 2700 950 0 1 {name=l105 lab=fl1}
C {devices/lab_pin.sym} 2700 1010 0 1 {name=l106 lab=fl2}
T {series loss of Lf, Q = 8 at 4.5 GHz} 2870 955 0 0 0.16 0.16 {}
C {devices/capa.sym} 2700 1380 0 0 {name=Cspp value=50f m=1 footprint=1206 device="spiral estimate"}
C {devices/lab_pin.sym} 2700 1350 0 1 {name=lsp3 lab=fp}
C {devices/lab_pin.sym} 2700 1410 0 1 {name=lsp4 lab=vss}
T {estimate: spiral end to substrate} 2870 1355 0 0 0.16 0.16 {}
C {devices/capa.sym} 2700 1580 0 0 {name=Cspn value=50f m=1 footprint=1206 device="spiral estimate"}
C {devices/lab_pin.sym} 2700 1550 0 1 {name=lsp5 lab=fn}
C {devices/lab_pin.sym} 2700 1610 0 1 {name=lsp6 lab=vss}
T {estimate: spiral end to substrate} 2870 1555 0 0 0.16 0.16 {}
C {devices/capa.sym} 2700 1780 0 0 {name=Cspx value=30f m=1 footprint=1206 device="spiral estimate"}
C {devices/lab_pin.sym} 2700 1750 0 1 {name=lsp7 lab=fp}
C {devices/lab_pin.sym} 2700 1810 0 1 {name=lsp8 lab=fn}
T {estimate: spiral turn to turn} 2870 1755 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1180 0 0 {name=Cfs model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1150 0 1 {name=l107 lab=fl2}
C {devices/lab_pin.sym} 2700 1210 0 1 {name=l108 lab=fn}
T {2 pF, keeps DC out of the inductor} 2870 1155 0 0 0.16 0.16 {}
T {Bias replicas} 3540 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 -900 0 0 {name=Mrg L=0.15 W=6.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -930 0 1 {name=l109 lab=itail}
C {devices/lab_pin.sym} 3580 -900 0 0 {name=l110 lab=imix}
C {devices/lab_pin.sym} 3620 -870 0 1 {name=l111 lab=tail_rep}
C {devices/lab_pin.sym} 3620 -900 0 1 {name=l112 lab=vss}
T {gm pair density at 100 uA, holds Mrt at the tail Vds} 3770 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -700 0 0 {name=Mrt L=0.3 W=2.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -730 0 1 {name=l113 lab=tail_rep}
C {devices/lab_pin.sym} 3580 -700 0 0 {name=l114 lab=itail}
C {devices/lab_pin.sym} 3620 -670 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3620 -700 0 1 {name=l116 lab=vss}
T {tail unit, 100 uA} 3770 -725 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -500 0 0 {name=Mrf L=0.3 W=6 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -530 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=l118 lab=ifold}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=l119 lab=fold_rep}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=l120 lab=vdd}
T {two folding units, 100 uA} 3770 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -300 0 0 {name=Mrs L=0.18 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -330 0 1 {name=l121 lab=fold_rep}
C {devices/lab_pin.sym} 3580 -300 0 0 {name=l122 lab=sw_bias}
C {devices/lab_pin.sym} 3620 -270 0 1 {name=l123 lab=ifold}
C {devices/lab_pin.sym} 3620 -300 0 1 {name=l124 lab=fold_rep}
T {144 um at 100 uA sits at the F-node level with the LO running, so Mrf copies the folding sources} 3770 -325 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=Mrs2 L=0.18 W=144 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l125 lab=gb_mid}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l126 lab=sw_bias}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l128 lab=gb_mid}
T {copy of Mrs, holds gb_mid at the F-node replica level} 3770 -125 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 3600 100 0 0 {name=Rlift W=1 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 70 0 1 {name=l129 lab=imix}
C {devices/lab_pin.sym} 3600 130 0 1 {name=l130 lab=gb_mid}
C {devices/lab_pin.sym} 3580 100 0 0 {name=l131 lab=vss}
T {1.8 kohm, lifts the gm gates 0.18 V above F so the tail halves keep 0.5 V} 3770 75 0 0 0.16 0.16 {}
T {Switch gate bias} 4440 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -900 0 0 {name=Mdiv L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -930 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 4480 -900 0 0 {name=l133 lab=en_b}
C {devices/lab_pin.sym} 4520 -870 0 1 {name=l134 lab=div_top}
C {devices/lab_pin.sym} 4520 -900 0 1 {name=l135 lab=vdd}
T {divider enable, off in power-down} 4670 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -700 0 0 {name=Rhr W=1 L=66.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -730 0 1 {name=l136 lab=div_top}
C {devices/lab_pin.sym} 4500 -670 0 1 {name=l137 lab=f_ref}
C {devices/lab_pin.sym} 4480 -700 0 0 {name=l138 lab=vss}
T {22 kohm, 55 % of the divider} 4670 -725 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 -500 0 0 {name=Msb L=0.18 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 -530 0 1 {name=l139 lab=f_ref}
C {devices/lab_pin.sym} 4480 -500 0 0 {name=l140 lab=sw_bias}
C {devices/lab_pin.sym} 4520 -470 0 1 {name=l141 lab=sw_bias}
C {devices/lab_pin.sym} 4520 -500 0 1 {name=l142 lab=f_ref}
T {switch density at 22 uA, subtracts the switch Vsg} 4670 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 4500 -300 0 0 {name=Rsk W=1 L=54.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 -330 0 1 {name=l143 lab=sw_bias}
C {devices/lab_pin.sym} 4500 -270 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 4480 -300 0 0 {name=l145 lab=vss}
T {18 kohm, 45 % of the divider} 4670 -325 0 0 0.16 0.16 {}
T {The divider puts f_ref 45 % of the way from the switch Vsg to VDD. F rises with VDD,
so the switches stay out of triode at the fast corners while the folding sources
keep their headroom at 1.62 V.} 4440 -140 0 0 0.16 0.16 {}
T {Enable} 5340 -1040 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -900 0 0 {name=Mep L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -930 0 1 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 5380 -900 0 0 {name=l147 lab=en}
C {devices/lab_pin.sym} 5420 -870 0 1 {name=l148 lab=en_b}
C {devices/lab_pin.sym} 5420 -900 0 1 {name=l149 lab=vdd}
T {small inverter, drives three gates} 5570 -925 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -700 0 0 {name=Men L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -730 0 1 {name=l150 lab=en_b}
C {devices/lab_pin.sym} 5380 -700 0 0 {name=l151 lab=en}
C {devices/lab_pin.sym} 5420 -670 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 5420 -700 0 1 {name=l153 lab=vss}
T {small inverter, drives three gates} 5570 -725 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 -500 0 0 {name=Mclt L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -530 0 1 {name=l154 lab=itail}
C {devices/lab_pin.sym} 5380 -500 0 0 {name=l155 lab=en_b}
C {devices/lab_pin.sym} 5420 -470 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 5420 -500 0 1 {name=l157 lab=vss}
T {tail gate to VSS, carries itail when off} 5570 -525 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 -300 0 0 {name=Mclf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5420 -330 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 5380 -300 0 0 {name=l159 lab=en}
C {devices/lab_pin.sym} 5420 -270 0 1 {name=l160 lab=ifold}
C {devices/lab_pin.sym} 5420 -300 0 1 {name=l161 lab=vdd}
T {folding gate to VDD, carries ifold when off} 5570 -325 0 0 0.16 0.16 {}
T {Wire load estimates} 5340 30 0 0 0.3 0.3 {}
C {devices/capa.sym} 5400 100 0 0 {name=Cwfp value=25f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5400 70 0 1 {name=l162 lab=fp}
C {devices/lab_pin.sym} 5400 130 0 1 {name=l163 lab=vss}
T {estimate: F+ wire} 5570 75 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 100 0 0 {name=Cwfn value=25f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6000 70 0 1 {name=l164 lab=fn}
C {devices/lab_pin.sym} 6000 130 0 1 {name=l165 lab=vss}
T {estimate: F- wire} 6170 75 0 0 0.16 0.16 {}
C {devices/capa.sym} 5400 1100 0 0 {name=Cnwp value=60f m=1 footprint=1206 device="well load"}
C {devices/lab_pin.sym} 5400 1070 0 1 {name=lnw1 lab=fp}
C {devices/lab_pin.sym} 5400 1130 0 1 {name=lnw2 lab=vss}
T {estimate: n-wells of the four switches on F+, diode_ps2nw at 1.2 V} 5570 1075 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 1100 0 0 {name=Cnwn value=60f m=1 footprint=1206 device="well load"}
C {devices/lab_pin.sym} 6000 1070 0 1 {name=lnw3 lab=fn}
C {devices/lab_pin.sym} 6000 1130 0 1 {name=lnw4 lab=vss}
T {estimate: n-wells of the four switches on F-, diode_ps2nw at 1.2 V} 6170 1075 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 1300 0 0 {name=Cbfs value=18f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6000 1270 0 1 {name=lnw5 lab=fn}
C {devices/lab_pin.sym} 6000 1330 0 1 {name=lnw6 lab=vss}
T {estimate: bottom plate of Cfs, which lies on F-} 6170 1275 0 0 0.16 0.16 {}
C {devices/capa.sym} 5400 300 0 0 {name=Cwip value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5400 270 0 1 {name=l166 lab=lo_ip}
C {devices/lab_pin.sym} 5400 330 0 1 {name=l167 lab=vss}
T {estimate: LO wire} 5570 275 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 300 0 0 {name=Cwin value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6000 270 0 1 {name=l168 lab=lo_in}
C {devices/lab_pin.sym} 6000 330 0 1 {name=l169 lab=vss}
T {estimate: LO wire} 6170 275 0 0 0.16 0.16 {}
C {devices/capa.sym} 5400 500 0 0 {name=Cwqp value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5400 470 0 1 {name=l170 lab=lo_qp}
C {devices/lab_pin.sym} 5400 530 0 1 {name=l171 lab=vss}
T {estimate: LO wire} 5570 475 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 500 0 0 {name=Cwqn value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6000 470 0 1 {name=l172 lab=lo_qn}
C {devices/lab_pin.sym} 6000 530 0 1 {name=l173 lab=vss}
T {estimate: LO wire} 6170 475 0 0 0.16 0.16 {}
C {devices/capa.sym} 5400 700 0 0 {name=Cwbip value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5400 670 0 1 {name=l174 lab=bbip}
C {devices/lab_pin.sym} 5400 730 0 1 {name=l175 lab=vss}
T {estimate: output wire} 5570 675 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 700 0 0 {name=Cwbin value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6000 670 0 1 {name=l176 lab=bbin}
C {devices/lab_pin.sym} 6000 730 0 1 {name=l177 lab=vss}
T {estimate: output wire} 6170 675 0 0 0.16 0.16 {}
C {devices/capa.sym} 5400 900 0 0 {name=Cwbqp value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 5400 870 0 1 {name=l178 lab=bbqp}
C {devices/lab_pin.sym} 5400 930 0 1 {name=l179 lab=vss}
T {estimate: output wire} 5570 875 0 0 0.16 0.16 {}
C {devices/capa.sym} 6000 900 0 0 {name=Cwbqn value=10f m=1 footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 6000 870 0 1 {name=l180 lab=bbqn}
C {devices/lab_pin.sym} 6000 930 0 1 {name=l181 lab=vss}
T {estimate: output wire} 6170 875 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_generic_po.sym} -400 -1300 0 0 {name=Rsp W=2 L=2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -1330 0 1 {name=lsp1 lab=gatep}
C {devices/lab_pin.sym} -400 -1270 0 1 {name=lsp2 lab=gatep_s}
C {sky130_fd_pr/res_generic_po.sym} -400 -1100 0 0 {name=Rsn W=2 L=2 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -1130 0 1 {name=lsn1 lab=gaten}
C {devices/lab_pin.sym} -400 -1070 0 1 {name=lsn2 lab=gaten_s}
T {50 ohm gate stoppers: the pair follows in common mode, and its shared tail would show the LNA a negative resistance above 14 GHz} -360 -1330 0 0 0.16 0.16 {}
