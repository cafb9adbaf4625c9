v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {por: power-on reset, released between 1.1 and 1.5 V} -300 -260 0 0 0.4 0.4 {}
C {opin.sym} -300 0 0 0 {name=p1 lab=por}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vss}
T {divider, cut after release} -40 -70 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RT W=0.69 L=215.6 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=ta}
C {lab_pin.sym} -20 0 0 1 {name=l3 lab=vss}
T {100 kOhm} 90 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RM W=0.69 L=39.7 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 1 {name=l4 lab=ta}
C {lab_pin.sym} 1400 30 0 1 {name=l5 lab=tb}
C {lab_pin.sym} 1380 0 0 1 {name=l6 lab=vss}
T {18.4 kOhm, tap a at 0.5 vdd and tap b at 0.408 vdd} 1490 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RB W=0.69 L=175.9 mult=1 model=res_high_po spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 1 {name=l7 lab=tb}
C {lab_pin.sym} 2800 30 0 1 {name=l8 lab=bottom}
C {lab_pin.sym} 2780 0 0 1 {name=l9 lab=vss}
T {81.6 kOhm} 2890 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MDIV L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l10 lab=bottom}
C {lab_pin.sym} -20 160 0 1 {name=l11 lab=por}
C {lab_pin.sym} 20 190 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l13 lab=vss}
T {drops under 5 mV at 7 uA} 90 150 0 0 0.18 0.18 {}
T {threshold comparator} -40 410 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MS L=1 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l14 lab=y}
C {lab_pin.sym} -20 480 0 1 {name=l15 lab=ta}
C {lab_pin.sym} 20 510 0 0 {name=l16 lab=tail}
C {lab_pin.sym} 20 480 0 0 {name=l17 lab=vss}
T {standard Vt at tap a, wins above the release} 90 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 480 0 0 {name=ML L=1 W=9.6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 450 0 0 {name=l18 lab=m}
C {lab_pin.sym} 1380 480 0 1 {name=l19 lab=tb}
C {lab_pin.sym} 1420 510 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 1420 480 0 0 {name=l21 lab=vss}
T {lvt at tap b, wins below; 1.2 times MS, which cancels the drift of the Vt step with temperature} 1490 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 480 0 0 {name=MP1 L=2 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 510 0 0 {name=l22 lab=m}
C {lab_pin.sym} 2780 480 0 1 {name=l23 lab=m}
C {lab_pin.sym} 2820 450 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2820 480 0 0 {name=l25 lab=vdd}
T {lvt, leaves ML room at a release near 1.1 V} 2890 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MP2 L=2 W=8 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l26 lab=y}
C {lab_pin.sym} -20 640 0 1 {name=l27 lab=m}
C {lab_pin.sym} 20 610 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l29 lab=vdd}
T {long, so the ratio holds with y at another drain voltage} 90 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 640 0 0 {name=MTAIL L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 610 0 0 {name=l30 lab=tail}
C {lab_pin.sym} 1380 640 0 1 {name=l31 lab=por}
C {lab_pin.sym} 1420 670 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1420 640 0 0 {name=l33 lab=vss}
T {cuts the comparator after release} 1490 630 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 640 0 0 {name=MH L=1 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 670 0 0 {name=l34 lab=ta}
C {lab_pin.sym} 2780 640 0 1 {name=l35 lab=y}
C {lab_pin.sym} 2820 610 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2820 640 0 0 {name=l37 lab=vdd}
T {lifts tap a once y falls, so y snaps down} 2890 630 0 0 0.18 0.18 {}
T {set drive} -40 890 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 960 0 0 {name=MDN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l38 lab=d}
C {lab_pin.sym} -20 960 0 1 {name=l39 lab=y}
C {lab_pin.sym} 20 990 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l41 lab=vss}
T {skewed low, d rises only once y is near vss} 90 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 960 0 0 {name=MDP L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 990 0 0 {name=l42 lab=d}
C {lab_pin.sym} 1380 960 0 1 {name=l43 lab=y}
C {lab_pin.sym} 1420 930 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1420 960 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 960 0 0 {name=CD W=1.6 L=1.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 930 0 1 {name=l46 lab=d}
C {lab_pin.sym} 2800 990 0 1 {name=l47 lab=vss}
T {about 5 fF, keeps d low during the first fast ramp} 2890 950 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=MSET L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l48 lab=q}
C {lab_pin.sym} -20 1120 0 1 {name=l49 lab=d}
C {lab_pin.sym} 20 1150 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l51 lab=vss}
T {far stronger than MQP} 90 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1120 0 0 {name=MSETB L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1150 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 1380 1120 0 1 {name=l53 lab=y}
C {lab_pin.sym} 1420 1090 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 1420 1120 0 0 {name=l55 lab=vdd}
T {helps MBP lift qb} 1490 1110 0 0 0.18 0.18 {}
T {latch, skewed to come up armed} -40 1370 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1440 0 0 {name=MQP L=2 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l56 lab=q}
C {lab_pin.sym} -20 1440 0 1 {name=l57 lab=qb}
C {lab_pin.sym} 20 1410 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 20 1440 0 0 {name=l59 lab=vdd}
T {lvt, so q rises first from the lowest vdd; long, since it leaks 1.5 uA at L = 0.35 um at fs, 85 C} 90 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1440 0 0 {name=MQN L=4 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1410 0 0 {name=l60 lab=q}
C {lab_pin.sym} 1380 1440 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 1420 1470 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1420 1440 0 0 {name=l63 lab=vss}
T {weak} 1490 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 1440 0 0 {name=MBN L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 1410 0 0 {name=l64 lab=qb}
C {lab_pin.sym} 2780 1440 0 1 {name=l65 lab=q}
C {lab_pin.sym} 2820 1470 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2820 1440 0 0 {name=l67 lab=vss}
T {lvt, so qb stays at vss from the lowest vdd} 2890 1430 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MBP L=0.5 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l68 lab=qb}
C {lab_pin.sym} -20 1600 0 1 {name=l69 lab=q}
C {lab_pin.sym} 20 1570 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l71 lab=vdd}
T {standard Vt, so it stays behind MQP at low vdd} 90 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1600 0 0 {name=CQ W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 1 {name=l72 lab=q}
C {lab_pin.sym} 1400 1630 0 1 {name=l73 lab=vdd}
T {about 100 fF to vdd} 1490 1590 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1600 0 0 {name=CQB W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 1570 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 2800 1630 0 1 {name=l75 lab=vss}
T {about 50 fF to vss} 2890 1590 0 0 0.18 0.18 {}
T {output, also the enable of the divider and comparator} -40 1850 0 0 0.25 0.25 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MON L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 0 {name=l76 lab=por}
C {lab_pin.sym} -20 1920 0 1 {name=l77 lab=qb}
C {lab_pin.sym} 20 1950 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 20 1920 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1920 0 0 {name=MOP L=0.5 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1950 0 0 {name=l80 lab=por}
C {lab_pin.sym} 1380 1920 0 1 {name=l81 lab=qb}
C {lab_pin.sym} 1420 1890 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1420 1920 0 0 {name=l83 lab=vdd}
T {drives a few standard-cell inputs; L = 0.5 um, since at 0.15 um it leaks 0.25 uA at fs, 85 C} 1490 1910 0 0 0.18 0.18 {}
T {} -300 2240 0 0 0.2 0.2 {font=monospace}
T { node voltages on the 1 ms ramp at vdd = 1.15 V, just below the release
 node          ss_cold   ff_hot
 ta             0.581     0.583
 tb             0.474     0.476
 m              0.454     0.579   ML drain, saturated with 0.45 V
 y              0.722     0.982
 supply         5.9 uA   18.1 uA  divider and comparator, cut at release

 release         1 us ramp   1 ms ramp
 tt               1.288       1.268
 ss_cold          1.282       1.195
 ss_hot           1.227       1.202
 ff_hot           1.295       1.286
 released: 0.015 to 1.5 nA at the four corners} -300 2440 0 0 0.2 0.2 {font=monospace}
