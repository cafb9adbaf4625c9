v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock_driver: switch phases with early and delayed phase 1} -300 -260 0 0 0.4 0.4 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=phi1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=phi2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=en}
C {opin.sym} -300 200 0 0 {name=p6 lab=p1e}
C {opin.sym} -300 240 0 0 {name=p7 lab=p1eb}
C {opin.sym} -300 280 0 0 {name=p8 lab=p1d}
C {opin.sym} -300 320 0 0 {name=p9 lab=p1db}
C {opin.sym} -300 360 0 0 {name=p10 lab=p2}
C {opin.sym} -300 400 0 0 {name=p11 lab=p2b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=phi1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=n1x}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {phase 1 gate, held off while p2 is high} -40 -70 0 0 0.25 0.25 {layer=4}
T {three in series} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN1B L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=n1x}
C {lab_pin.sym} 680 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=n1y}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN1C L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=n1y}
C {lab_pin.sym} 1380 0 0 1 {name=l10 lab=p2b}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MP1A L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l13 lab=n1}
C {lab_pin.sym} 2080 0 0 1 {name=l14 lab=phi1}
C {lab_pin.sym} 2120 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1B L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l17 lab=n1}
C {lab_pin.sym} -20 160 0 1 {name=l18 lab=en}
C {lab_pin.sym} 20 130 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 160 0 0 {name=MP1C L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 680 160 0 1 {name=l22 lab=p2b}
C {lab_pin.sym} 720 130 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 720 160 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=MN1H L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l25 lab=h1}
C {lab_pin.sym} 1380 160 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 1420 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1420 160 0 0 {name=l28 lab=vss}
T {drives p1eb stage and delay line} 1490 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 160 0 0 {name=MP1H L=0.25 W=2.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l29 lab=h1}
C {lab_pin.sym} 2080 160 0 1 {name=l30 lab=n1}
C {lab_pin.sym} 2120 130 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 2120 160 0 0 {name=l32 lab=vdd}
T {off in power-down, L=0.25 cuts its leakage} 2190 150 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1EB L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=p1eb}
C {lab_pin.sym} -20 320 0 1 {name=l34 lab=h1}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vss}
T {early phase 1 outputs} -40 250 0 0 0.25 0.25 {layer=4}
T {four PMOS gates and two dummy NMOS gates} 90 310 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MP1EB L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 350 0 0 {name=l37 lab=p1eb}
C {lab_pin.sym} 680 320 0 1 {name=l38 lab=h1}
C {lab_pin.sym} 720 290 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 720 320 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MN1I L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l41 lab=h1b}
C {lab_pin.sym} 1380 320 0 1 {name=l42 lab=h1}
C {lab_pin.sym} 1420 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 320 0 0 {name=MP1I L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 350 0 0 {name=l45 lab=h1b}
C {lab_pin.sym} 2080 320 0 1 {name=l46 lab=h1}
C {lab_pin.sym} 2120 290 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2120 320 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN1E L=0.15 W=0.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l49 lab=p1e}
C {lab_pin.sym} -20 480 0 1 {name=l50 lab=h1b}
C {lab_pin.sym} 20 510 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l52 lab=vss}
T {four NMOS gates and two dummy PMOS gates} 90 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=MP1E L=0.25 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 510 0 0 {name=l53 lab=p1e}
C {lab_pin.sym} 680 480 0 1 {name=l54 lab=h1b}
C {lab_pin.sym} 720 450 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 720 480 0 0 {name=l56 lab=vdd}
T {off in power-down, L=0.25 cuts its leakage} 790 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=MND1 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l57 lab=d1}
C {lab_pin.sym} 1380 480 0 1 {name=l58 lab=h1}
C {lab_pin.sym} 1420 510 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l60 lab=vss}
T {delay line for the bottom-plate phase} 1360 410 0 0 0.25 0.25 {layer=4}
T {long L sets the delay of p1d} 1490 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=MPD1 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 2080 480 0 1 {name=l62 lab=h1}
C {lab_pin.sym} 2120 450 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2120 480 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MND2 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l65 lab=d2}
C {lab_pin.sym} -20 640 0 1 {name=l66 lab=d1}
C {lab_pin.sym} 20 670 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 20 640 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 640 0 0 {name=MPD2 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 670 0 0 {name=l69 lab=d2}
C {lab_pin.sym} 680 640 0 1 {name=l70 lab=d1}
C {lab_pin.sym} 720 610 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 720 640 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MND3 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l73 lab=d3}
C {lab_pin.sym} 1380 640 0 1 {name=l74 lab=d2}
C {lab_pin.sym} 1420 670 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1420 640 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 640 0 0 {name=MPD3 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 670 0 0 {name=l77 lab=d3}
C {lab_pin.sym} 2080 640 0 1 {name=l78 lab=d2}
C {lab_pin.sym} 2120 610 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 2120 640 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MND4 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=d4}
C {lab_pin.sym} -20 800 0 1 {name=l82 lab=d3}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 800 0 0 {name=MPD4 L=0.9 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 830 0 0 {name=l85 lab=d4}
C {lab_pin.sym} 680 800 0 1 {name=l86 lab=d3}
C {lab_pin.sym} 720 770 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 720 800 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNDS L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l89 lab=s1}
C {lab_pin.sym} 1380 800 0 1 {name=l90 lab=d4}
C {lab_pin.sym} 1420 830 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1420 800 0 0 {name=l92 lab=vss}
T {restores the edge} 1490 790 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=MPDS L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 830 0 0 {name=l93 lab=s1}
C {lab_pin.sym} 2080 800 0 1 {name=l94 lab=d4}
C {lab_pin.sym} 2120 770 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2120 800 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MNDH L=0.15 W=0.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l97 lab=h1d}
C {lab_pin.sym} -20 960 0 1 {name=l98 lab=s1}
C {lab_pin.sym} 20 990 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 960 0 0 {name=MPDH L=0.25 W=2.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 990 0 0 {name=l101 lab=h1d}
C {lab_pin.sym} 680 960 0 1 {name=l102 lab=s1}
C {lab_pin.sym} 720 930 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 720 960 0 0 {name=l104 lab=vdd}
T {off in power-down, L=0.25 cuts its leakage} 790 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 960 0 0 {name=MN1D L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 930 0 0 {name=l105 lab=p1d}
C {lab_pin.sym} 1380 960 0 1 {name=l106 lab=s1}
C {lab_pin.sym} 1420 990 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 1420 960 0 0 {name=l108 lab=vss}
T {delayed phase 1 outputs} 1360 890 0 0 0.25 0.25 {layer=4}
T {eleven NMOS gates and the CMFB} 1490 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 960 0 0 {name=MP1D L=0.25 W=3.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 990 0 0 {name=l109 lab=p1d}
C {lab_pin.sym} 2080 960 0 1 {name=l110 lab=s1}
C {lab_pin.sym} 2120 930 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 2120 960 0 0 {name=l112 lab=vdd}
T {off in power-down, L=0.25 cuts its leakage} 2190 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MN1DB L=0.15 W=2.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l113 lab=p1db}
C {lab_pin.sym} -20 1120 0 1 {name=l114 lab=h1d}
C {lab_pin.sym} 20 1150 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l116 lab=vss}
T {eleven PMOS gates} 90 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1120 0 0 {name=MP1DB L=0.15 W=6 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 0 {name=l117 lab=p1db}
C {lab_pin.sym} 680 1120 0 1 {name=l118 lab=h1d}
C {lab_pin.sym} 720 1090 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 720 1120 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1120 0 0 {name=MN2A L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1090 0 0 {name=l121 lab=n2}
C {lab_pin.sym} 1380 1120 0 1 {name=l122 lab=phi2}
C {lab_pin.sym} 1420 1150 0 0 {name=l123 lab=n2x}
C {lab_pin.sym} 1420 1120 0 0 {name=l124 lab=vss}
T {phase 2 gate, held off while p1d is high} 1360 1050 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1120 0 0 {name=MN2B L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1090 0 0 {name=l125 lab=n2x}
C {lab_pin.sym} 2080 1120 0 1 {name=l126 lab=en}
C {lab_pin.sym} 2120 1150 0 0 {name=l127 lab=n2y}
C {lab_pin.sym} 2120 1120 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=MN2C L=0.15 W=1.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l129 lab=n2y}
C {lab_pin.sym} -20 1280 0 1 {name=l130 lab=p1db}
C {lab_pin.sym} 20 1310 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1280 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1280 0 0 {name=MP2A L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1310 0 0 {name=l133 lab=n2}
C {lab_pin.sym} 680 1280 0 1 {name=l134 lab=phi2}
C {lab_pin.sym} 720 1250 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 720 1280 0 0 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1280 0 0 {name=MP2B L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1310 0 0 {name=l137 lab=n2}
C {lab_pin.sym} 1380 1280 0 1 {name=l138 lab=en}
C {lab_pin.sym} 1420 1250 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 1420 1280 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1280 0 0 {name=MP2C L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1310 0 0 {name=l141 lab=n2}
C {lab_pin.sym} 2080 1280 0 1 {name=l142 lab=p1db}
C {lab_pin.sym} 2120 1250 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 2120 1280 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MN2H L=0.15 W=0.8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l145 lab=h2}
C {lab_pin.sym} -20 1440 0 1 {name=l146 lab=n2}
C {lab_pin.sym} 20 1470 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1440 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1440 0 0 {name=MP2H L=0.25 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=l149 lab=h2}
C {lab_pin.sym} 680 1440 0 1 {name=l150 lab=n2}
C {lab_pin.sym} 720 1410 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 720 1440 0 0 {name=l152 lab=vdd}
T {off in power-down, L=0.25 cuts its leakage} 790 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=MN2B2 L=0.15 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 0 {name=l153 lab=p2b}
C {lab_pin.sym} 1380 1440 0 1 {name=l154 lab=h2}
C {lab_pin.sym} 1420 1470 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1420 1440 0 0 {name=l156 lab=vss}
T {phase 2 outputs} 1360 1370 0 0 0.25 0.25 {layer=4}
T {fifteen PMOS gates} 1490 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1440 0 0 {name=MP2B2 L=0.15 W=7.5 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=l157 lab=p2b}
C {lab_pin.sym} 2080 1440 0 1 {name=l158 lab=h2}
C {lab_pin.sym} 2120 1410 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2120 1440 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MN2I L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l161 lab=h2b}
C {lab_pin.sym} -20 1600 0 1 {name=l162 lab=h2}
C {lab_pin.sym} 20 1630 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1600 0 0 {name=MP2I L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1630 0 0 {name=l165 lab=h2b}
C {lab_pin.sym} 680 1600 0 1 {name=l166 lab=h2}
C {lab_pin.sym} 720 1570 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 720 1600 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=MN2 L=0.15 W=1.2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l169 lab=p2}
C {lab_pin.sym} 1380 1600 0 1 {name=l170 lab=h2b}
C {lab_pin.sym} 1420 1630 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1420 1600 0 0 {name=l172 lab=vss}
T {fifteen NMOS gates and the CMFB} 1490 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1600 0 0 {name=MP2 L=0.25 W=4.5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l173 lab=p2}
C {lab_pin.sym} 2080 1600 0 1 {name=l174 lab=h2b}
C {lab_pin.sym} 2120 1570 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2120 1600 0 0 {name=l176 lab=vdd}
T {off in power-down, L=0.25 cuts its leakage} 2190 1590 0 0 0.18 0.18 {}
