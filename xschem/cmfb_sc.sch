v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb_sc: switched-capacitor common-mode feedback with held state} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=outp}
C {ipin.sym} -300 120 0 0 {name=p4 lab=outn}
C {opin.sym} -300 160 0 0 {name=p5 lab=cmc}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vcm}
C {ipin.sym} -300 240 0 0 {name=p7 lab=vref}
C {ipin.sym} -300 280 0 0 {name=p8 lab=p1}
C {ipin.sym} -300 320 0 0 {name=p9 lab=p1b}
C {ipin.sym} -300 360 0 0 {name=p10 lab=p2}
C {ipin.sym} -300 400 0 0 {name=p11 lab=p2b}
C {ipin.sym} -300 440 0 0 {name=p12 lab=cmfb_en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNI L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=cmfb_enb}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=cmfb_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {enable complement} -40 -70 0 0 0.25 0.25 {layer=4}
T {standard devices, off path in power-down} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPI L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l5 lab=cmfb_enb}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=cmfb_en}
C {lab_pin.sym} 720 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 0 0 0 {name=CCP W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l9 lab=cmc}
C {lab_pin.sym} 1400 30 0 0 {name=l10 lab=sp}
T {sense capacitors} 1360 -70 0 0 0.25 0.25 {layer=4}
T {0.3 pF, top plate on the control node} 1490 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CCN W=12.1 L=12.1 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l11 lab=cmc}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=sn}
T {0.3 pF, top plate on the control node} 2190 -10 0 0 0.18 0.18 {}
C {capa.sym} 0 160 0 0 {name=CWSP value=6f m=1}
C {lab_pin.sym} 0 130 0 1 {name=l13 lab=sp}
C {lab_pin.sym} 0 190 0 1 {name=l14 lab=vss}
T {bottom-plate estimates, 2% of each MIM, left out of the layout comparison} -40 90 0 0 0.25 0.25 {layer=4}
C {capa.sym} 700 160 0 0 {name=CWSN value=6f m=1}
C {lab_pin.sym} 700 130 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 700 190 0 1 {name=l16 lab=vss}
C {capa.sym} 1400 160 0 0 {name=CWROP value=3f m=1}
C {lab_pin.sym} 1400 130 0 1 {name=l17 lab=rop}
C {lab_pin.sym} 1400 190 0 1 {name=l18 lab=vss}
C {capa.sym} 2100 160 0 0 {name=CWRON value=3f m=1}
C {lab_pin.sym} 2100 130 0 1 {name=l19 lab=ron}
C {lab_pin.sym} 2100 190 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 320 0 0 {name=MNOP L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l21 lab=outp}
C {lab_pin.sym} -20 320 0 1 {name=l22 lab=cmfb_en}
C {lab_pin.sym} 20 350 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 20 320 0 0 {name=l24 lab=vss}
T {output connection, on while cmfb_en is high} -40 250 0 0 0.25 0.25 {layer=4}
T {in the loop, keeps the pole above 100 MHz} 90 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 320 0 0 {name=MPOP L=0.35 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 680 320 0 1 {name=l26 lab=cmfb_enb}
C {lab_pin.sym} 720 290 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 720 320 0 0 {name=l28 lab=vdd}
T {outputs may sit at a rail at hand-over} 790 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 320 0 0 {name=MNON L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1380 320 0 1 {name=l30 lab=cmfb_en}
C {lab_pin.sym} 1420 350 0 0 {name=l31 lab=sn}
C {lab_pin.sym} 1420 320 0 0 {name=l32 lab=vss}
T {in the loop, keeps the pole above 100 MHz} 1490 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MPON L=0.35 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 2080 320 0 1 {name=l34 lab=cmfb_enb}
C {lab_pin.sym} 2120 290 0 0 {name=l35 lab=sn}
C {lab_pin.sym} 2120 320 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 480 0 0 {name=MNHP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} -20 480 0 1 {name=l38 lab=cmfb_enb}
C {lab_pin.sym} 20 510 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 20 480 0 0 {name=l40 lab=vss}
T {held state, on while cmfb_en is low} -40 410 0 0 0.25 0.25 {layer=4}
T {lvt: vcm is mid-rail} 90 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 480 0 0 {name=MPHP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 680 480 0 1 {name=l42 lab=cmfb_en}
C {lab_pin.sym} 720 450 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 720 480 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=MNHN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l45 lab=vcm}
C {lab_pin.sym} 1380 480 0 1 {name=l46 lab=cmfb_enb}
C {lab_pin.sym} 1420 510 0 0 {name=l47 lab=sn}
C {lab_pin.sym} 1420 480 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 480 0 0 {name=MPHN L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 2080 480 0 1 {name=l50 lab=cmfb_en}
C {lab_pin.sym} 2120 450 0 0 {name=l51 lab=sn}
C {lab_pin.sym} 2120 480 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MNHC L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l53 lab=vref}
C {lab_pin.sym} -20 640 0 1 {name=l54 lab=cmfb_enb}
C {lab_pin.sym} 20 670 0 0 {name=l55 lab=cmc}
C {lab_pin.sym} 20 640 0 0 {name=l56 lab=vss}
T {holds the control node at vref} 90 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 640 0 0 {name=MPHC L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l57 lab=vref}
C {lab_pin.sym} 680 640 0 1 {name=l58 lab=cmfb_en}
C {lab_pin.sym} 720 610 0 0 {name=l59 lab=cmc}
C {lab_pin.sym} 720 640 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 640 0 0 {name=CRP W=8.55 L=8.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 610 0 1 {name=l61 lab=rcp}
C {lab_pin.sym} 1400 670 0 0 {name=l62 lab=rop}
T {refresh capacitors} 1360 570 0 0 0.25 0.25 {layer=4}
T {0.15 pF, half the sense capacitor} 1490 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 640 0 0 {name=CRN W=8.55 L=8.55 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 1 {name=l63 lab=rcn}
C {lab_pin.sym} 2100 670 0 0 {name=l64 lab=ron}
T {0.15 pF, half the sense capacitor} 2190 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN1OP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vcm}
C {lab_pin.sym} -20 800 0 1 {name=l66 lab=p1}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=rop}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
T {refresh on phase 1, vcm over vref} -40 730 0 0 0.25 0.25 {layer=4}
T {smallest lvt, 5 ns on 0.15 pF at ss_cold} 90 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 800 0 0 {name=MP1OP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l69 lab=vcm}
C {lab_pin.sym} 680 800 0 1 {name=l70 lab=p1b}
C {lab_pin.sym} 720 770 0 0 {name=l71 lab=rop}
C {lab_pin.sym} 720 800 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MN1CP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l73 lab=vref}
C {lab_pin.sym} 1380 800 0 1 {name=l74 lab=p1}
C {lab_pin.sym} 1420 830 0 0 {name=l75 lab=rcp}
C {lab_pin.sym} 1420 800 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MP1CP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l77 lab=vref}
C {lab_pin.sym} 2080 800 0 1 {name=l78 lab=p1b}
C {lab_pin.sym} 2120 770 0 0 {name=l79 lab=rcp}
C {lab_pin.sym} 2120 800 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MN1ON L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} -20 960 0 1 {name=l82 lab=p1}
C {lab_pin.sym} 20 990 0 0 {name=l83 lab=ron}
C {lab_pin.sym} 20 960 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 960 0 0 {name=MP1ON L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l85 lab=vcm}
C {lab_pin.sym} 680 960 0 1 {name=l86 lab=p1b}
C {lab_pin.sym} 720 930 0 0 {name=l87 lab=ron}
C {lab_pin.sym} 720 960 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 960 0 0 {name=MN1CN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l89 lab=vref}
C {lab_pin.sym} 1380 960 0 1 {name=l90 lab=p1}
C {lab_pin.sym} 1420 990 0 0 {name=l91 lab=rcn}
C {lab_pin.sym} 1420 960 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 960 0 0 {name=MP1CN L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 990 0 0 {name=l93 lab=vref}
C {lab_pin.sym} 2080 960 0 1 {name=l94 lab=p1b}
C {lab_pin.sym} 2120 930 0 0 {name=l95 lab=rcn}
C {lab_pin.sym} 2120 960 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1120 0 0 {name=MN2OP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l97 lab=sp}
C {lab_pin.sym} -20 1120 0 1 {name=l98 lab=p2}
C {lab_pin.sym} 20 1150 0 0 {name=l99 lab=rop}
C {lab_pin.sym} 20 1120 0 0 {name=l100 lab=vss}
T {across the sense capacitors on phase 2} -40 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1120 0 0 {name=MP2OP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1150 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 680 1120 0 1 {name=l102 lab=p2b}
C {lab_pin.sym} 720 1090 0 0 {name=l103 lab=rop}
C {lab_pin.sym} 720 1120 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1120 0 0 {name=MN2CP L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l105 lab=cmc}
C {lab_pin.sym} 1380 1120 0 1 {name=l106 lab=p2}
C {lab_pin.sym} 1420 1150 0 0 {name=l107 lab=rcp}
C {lab_pin.sym} 1420 1120 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1120 0 0 {name=MP2CP L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 0 {name=l109 lab=cmc}
C {lab_pin.sym} 2080 1120 0 1 {name=l110 lab=p2b}
C {lab_pin.sym} 2120 1090 0 0 {name=l111 lab=rcp}
C {lab_pin.sym} 2120 1120 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1280 0 0 {name=MN2ON L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l113 lab=sn}
C {lab_pin.sym} -20 1280 0 1 {name=l114 lab=p2}
C {lab_pin.sym} 20 1310 0 0 {name=l115 lab=ron}
C {lab_pin.sym} 20 1280 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 1280 0 0 {name=MP2ON L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 1310 0 0 {name=l117 lab=sn}
C {lab_pin.sym} 680 1280 0 1 {name=l118 lab=p2b}
C {lab_pin.sym} 720 1250 0 0 {name=l119 lab=ron}
C {lab_pin.sym} 720 1280 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 1280 0 0 {name=MN2CN L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l121 lab=cmc}
C {lab_pin.sym} 1380 1280 0 1 {name=l122 lab=p2}
C {lab_pin.sym} 1420 1310 0 0 {name=l123 lab=rcn}
C {lab_pin.sym} 1420 1280 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1280 0 0 {name=MP2CN L=0.35 W=0.84 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 0 {name=l125 lab=cmc}
C {lab_pin.sym} 2080 1280 0 1 {name=l126 lab=p2b}
C {lab_pin.sym} 2120 1250 0 0 {name=l127 lab=rcn}
C {lab_pin.sym} 2120 1280 0 0 {name=l128 lab=vdd}
