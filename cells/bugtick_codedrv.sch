v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=C0}
C {ipin.sym} -600 40 0 0 {name=p2 lab=C1}
C {ipin.sym} -600 80 0 0 {name=p3 lab=C2}
C {ipin.sym} -600 120 0 0 {name=p4 lab=C3}
C {ipin.sym} -600 160 0 0 {name=p5 lab=C4}
C {ipin.sym} -600 200 0 0 {name=p6 lab=C5}
C {ipin.sym} -600 240 0 0 {name=p7 lab=C6}
C {ipin.sym} -600 280 0 0 {name=p8 lab=F0}
C {ipin.sym} -600 320 0 0 {name=p9 lab=F1}
C {ipin.sym} -600 360 0 0 {name=p10 lab=F2}
C {ipin.sym} -600 400 0 0 {name=p11 lab=F3}
C {ipin.sym} -600 440 0 0 {name=p12 lab=F4}
C {ipin.sym} -600 480 0 0 {name=p13 lab=F5}
C {ipin.sym} -600 520 0 0 {name=p14 lab=SLOW}
C {ipin.sym} -600 560 0 0 {name=p15 lab=V1}
C {ipin.sym} -600 600 0 0 {name=p16 lab=V2}
C {ipin.sym} -600 640 0 0 {name=p17 lab=V3}
C {ipin.sym} -600 680 0 0 {name=p18 lab=V4}
C {ipin.sym} -600 720 0 0 {name=p19 lab=V5}
C {ipin.sym} -600 760 0 0 {name=p20 lab=V6}
C {ipin.sym} -600 800 0 0 {name=p21 lab=V7}
C {ipin.sym} -600 840 0 0 {name=p22 lab=V8}
C {ipin.sym} -600 880 0 0 {name=p23 lab=CLR}
C {ipin.sym} -600 920 0 0 {name=p24 lab=ENABLE4}
C {opin.sym} -600 960 0 0 {name=p25 lab=LC0}
C {opin.sym} -600 1000 0 0 {name=p26 lab=LC1}
C {opin.sym} -600 1040 0 0 {name=p27 lab=LC2}
C {opin.sym} -600 1080 0 0 {name=p28 lab=LC3}
C {opin.sym} -600 1120 0 0 {name=p29 lab=LC4}
C {opin.sym} -600 1160 0 0 {name=p30 lab=LC5}
C {opin.sym} -600 1200 0 0 {name=p31 lab=LC6}
C {opin.sym} -600 1240 0 0 {name=p32 lab=LCB0}
C {opin.sym} -600 1280 0 0 {name=p33 lab=LCB1}
C {opin.sym} -600 1320 0 0 {name=p34 lab=LCB2}
C {opin.sym} -600 1360 0 0 {name=p35 lab=LCB3}
C {opin.sym} -600 1400 0 0 {name=p36 lab=LCB4}
C {opin.sym} -600 1440 0 0 {name=p37 lab=LCB5}
C {opin.sym} -600 1480 0 0 {name=p38 lab=LCB6}
C {opin.sym} -600 1520 0 0 {name=p39 lab=LF0}
C {opin.sym} -600 1560 0 0 {name=p40 lab=LF1}
C {opin.sym} -600 1600 0 0 {name=p41 lab=LF2}
C {opin.sym} -600 1640 0 0 {name=p42 lab=LF3}
C {opin.sym} -600 1680 0 0 {name=p43 lab=LF4}
C {opin.sym} -600 1720 0 0 {name=p44 lab=LF5}
C {opin.sym} -600 1760 0 0 {name=p45 lab=LR}
C {opin.sym} -600 1800 0 0 {name=p46 lab=LRB}
C {opin.sym} -600 1840 0 0 {name=p47 lab=LV1}
C {opin.sym} -600 1880 0 0 {name=p48 lab=LV2}
C {opin.sym} -600 1920 0 0 {name=p49 lab=LV3}
C {opin.sym} -600 1960 0 0 {name=p50 lab=LV4}
C {opin.sym} -600 2000 0 0 {name=p51 lab=LV5}
C {opin.sym} -600 2040 0 0 {name=p52 lab=LV6}
C {opin.sym} -600 2080 0 0 {name=p53 lab=LV7}
C {opin.sym} -600 2120 0 0 {name=p54 lab=LV8}
C {opin.sym} -600 2160 0 0 {name=p55 lab=LCLR}
C {opin.sym} -600 2200 0 0 {name=p56 lab=LENABLE4}
C {iopin.sym} -600 2240 0 0 {name=p57 lab=VDDA}
C {iopin.sym} -600 2280 0 0 {name=p58 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCB0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {coarse bit, pfet gates of 20 switches, static between code changes} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNCB0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet half the pfet width} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPC0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {coarse bit, nfet gates of 20 switches, from LCB so both lines settle together} 740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNC0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet half the pfet width} 740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPCB1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPCB0} 1440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNCB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 1440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPC1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC0} 2140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MNC1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 2140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPCB2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPCB0} 2840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=MNCB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 2840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPC2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC0} 3540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MNC2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 3540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MPCB3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPCB0} 4240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 100 0 0 {name=MNCB3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 4240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=MPC3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC0} 4940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 100 0 0 {name=MNC3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 4940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 0 0 0 {name=MPCB4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPCB0} 5640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 100 0 0 {name=MNCB4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 5640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 0 0 0 {name=MPC4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC0} 6340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6300 100 0 0 {name=MNC4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 6340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MPCB5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPCB0} 7040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 100 0 0 {name=MNCB5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 7040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7700 0 0 0 {name=MPC5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC0} 7740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7700 100 0 0 {name=MNC5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 7740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8400 0 0 0 {name=MPCB6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPCB0} 8440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 100 0 0 {name=MNCB6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 8440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9100 0 0 0 {name=MPC6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPC0} 9140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 100 0 0 {name=MNC6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 9140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 0 0 0 {name=MPRB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {range bank, pfet gates of 20 switches} 9840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 100 0 0 {name=MNRB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 9840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10500 0 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {range bank, nfet gates of 20 switches} 10540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10500 100 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 10540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11200 0 0 0 {name=MPF0 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bit, line low adds the unit, holds the line against the node swing coupled through the units} 11240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11200 100 0 0 {name=MNF0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet half the pfet width} 11240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11900 0 0 0 {name=MPF1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPF0} 11940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11900 100 0 0 {name=MNF1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNF0} 11940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12600 0 0 0 {name=MPF2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPF0} 12640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12600 100 0 0 {name=MNF2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNF0} 12640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 13300 0 0 0 {name=MPF3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fine bits 3 to 5 carry 8 to 32 units a node, twice the width} 13340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 13300 100 0 0 {name=MNF3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet half the pfet width} 13340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14000 0 0 0 {name=MPF4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPF3} 14040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14000 100 0 0 {name=MNF4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNF3} 14040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 14700 0 0 0 {name=MPF5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPF3} 14740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 14700 100 0 0 {name=MNF5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNF3} 14740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 15400 0 0 0 {name=MPV1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {vernier, one unit on each node of one cell} 15440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 15400 100 0 0 {name=MNV1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet half the pfet width} 15440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16100 0 0 0 {name=MPV2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 16140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 16100 100 0 0 {name=MNV2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 16140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 16800 0 0 0 {name=MPV3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 16840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 16800 100 0 0 {name=MNV3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 16840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 17500 0 0 0 {name=MPV4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 17540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 17500 100 0 0 {name=MNV4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 17540 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 18200 0 0 0 {name=MPV5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 18240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 18200 100 0 0 {name=MNV5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 18240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 18900 0 0 0 {name=MPV6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 18940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 18900 100 0 0 {name=MNV6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 18940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 19600 0 0 0 {name=MPV7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 19640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 19600 100 0 0 {name=MNV7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 19640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 20300 0 0 0 {name=MPV8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MPV1} 20340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20300 100 0 0 {name=MNV8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNV1} 20340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 21000 0 0 0 {name=MPCLRB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clear, same polarity through two stages} 21040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 21000 100 0 0 {name=MNCLRB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 21040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 21700 0 0 0 {name=MPCLR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the latch clear of the flip-flop} 21740 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 21700 100 0 0 {name=MNCLR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNCB0} 21740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 22400 0 0 0 {name=MPENABLE4B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {U4 sampler enable, same polarity through two stages, minimum as it switches once a wake} 22440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 22400 100 0 0 {name=MNENABLE4B L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 22440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 23100 0 0 0 {name=MPENABLE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the tail enable of U4 sampler, one 2 um gate, minimum} 23140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 23100 100 0 0 {name=MNENABLE4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 23140 110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=LCB0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=C0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=LCB0}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=C0}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=LC0}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=LCB0}
C {lab_pin.sym} 720 30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 720 0 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 720 70 0 0 {name=l13 lab=LC0}
C {lab_pin.sym} 680 100 0 0 {name=l14 lab=LCB0}
C {lab_pin.sym} 720 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 720 100 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 1420 -30 0 0 {name=l17 lab=LCB1}
C {lab_pin.sym} 1380 0 0 0 {name=l18 lab=C1}
C {lab_pin.sym} 1420 30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 1420 70 0 0 {name=l21 lab=LCB1}
C {lab_pin.sym} 1380 100 0 0 {name=l22 lab=C1}
C {lab_pin.sym} 1420 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 100 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 lab=LC1}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=LCB1}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 2120 70 0 0 {name=l29 lab=LC1}
C {lab_pin.sym} 2080 100 0 0 {name=l30 lab=LCB1}
C {lab_pin.sym} 2120 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 2820 -30 0 0 {name=l33 lab=LCB2}
C {lab_pin.sym} 2780 0 0 0 {name=l34 lab=C2}
C {lab_pin.sym} 2820 30 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 2820 0 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 2820 70 0 0 {name=l37 lab=LCB2}
C {lab_pin.sym} 2780 100 0 0 {name=l38 lab=C2}
C {lab_pin.sym} 2820 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2820 100 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 3520 -30 0 0 {name=l41 lab=LC2}
C {lab_pin.sym} 3480 0 0 0 {name=l42 lab=LCB2}
C {lab_pin.sym} 3520 30 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 3520 0 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 3520 70 0 0 {name=l45 lab=LC2}
C {lab_pin.sym} 3480 100 0 0 {name=l46 lab=LCB2}
C {lab_pin.sym} 3520 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3520 100 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 4220 -30 0 0 {name=l49 lab=LCB3}
C {lab_pin.sym} 4180 0 0 0 {name=l50 lab=C3}
C {lab_pin.sym} 4220 30 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 4220 0 0 0 {name=l52 lab=VDDA}
C {lab_pin.sym} 4220 70 0 0 {name=l53 lab=LCB3}
C {lab_pin.sym} 4180 100 0 0 {name=l54 lab=C3}
C {lab_pin.sym} 4220 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 4220 100 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 4920 -30 0 0 {name=l57 lab=LC3}
C {lab_pin.sym} 4880 0 0 0 {name=l58 lab=LCB3}
C {lab_pin.sym} 4920 30 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 4920 0 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 4920 70 0 0 {name=l61 lab=LC3}
C {lab_pin.sym} 4880 100 0 0 {name=l62 lab=LCB3}
C {lab_pin.sym} 4920 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 4920 100 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 5620 -30 0 0 {name=l65 lab=LCB4}
C {lab_pin.sym} 5580 0 0 0 {name=l66 lab=C4}
C {lab_pin.sym} 5620 30 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 5620 0 0 0 {name=l68 lab=VDDA}
C {lab_pin.sym} 5620 70 0 0 {name=l69 lab=LCB4}
C {lab_pin.sym} 5580 100 0 0 {name=l70 lab=C4}
C {lab_pin.sym} 5620 130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 5620 100 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 6320 -30 0 0 {name=l73 lab=LC4}
C {lab_pin.sym} 6280 0 0 0 {name=l74 lab=LCB4}
C {lab_pin.sym} 6320 30 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 6320 0 0 0 {name=l76 lab=VDDA}
C {lab_pin.sym} 6320 70 0 0 {name=l77 lab=LC4}
C {lab_pin.sym} 6280 100 0 0 {name=l78 lab=LCB4}
C {lab_pin.sym} 6320 130 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 6320 100 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 7020 -30 0 0 {name=l81 lab=LCB5}
C {lab_pin.sym} 6980 0 0 0 {name=l82 lab=C5}
C {lab_pin.sym} 7020 30 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 7020 0 0 0 {name=l84 lab=VDDA}
C {lab_pin.sym} 7020 70 0 0 {name=l85 lab=LCB5}
C {lab_pin.sym} 6980 100 0 0 {name=l86 lab=C5}
C {lab_pin.sym} 7020 130 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 7020 100 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 7720 -30 0 0 {name=l89 lab=LC5}
C {lab_pin.sym} 7680 0 0 0 {name=l90 lab=LCB5}
C {lab_pin.sym} 7720 30 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 7720 0 0 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 7720 70 0 0 {name=l93 lab=LC5}
C {lab_pin.sym} 7680 100 0 0 {name=l94 lab=LCB5}
C {lab_pin.sym} 7720 130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 7720 100 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 8420 -30 0 0 {name=l97 lab=LCB6}
C {lab_pin.sym} 8380 0 0 0 {name=l98 lab=C6}
C {lab_pin.sym} 8420 30 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 8420 0 0 0 {name=l100 lab=VDDA}
C {lab_pin.sym} 8420 70 0 0 {name=l101 lab=LCB6}
C {lab_pin.sym} 8380 100 0 0 {name=l102 lab=C6}
C {lab_pin.sym} 8420 130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 8420 100 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 9120 -30 0 0 {name=l105 lab=LC6}
C {lab_pin.sym} 9080 0 0 0 {name=l106 lab=LCB6}
C {lab_pin.sym} 9120 30 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 9120 0 0 0 {name=l108 lab=VDDA}
C {lab_pin.sym} 9120 70 0 0 {name=l109 lab=LC6}
C {lab_pin.sym} 9080 100 0 0 {name=l110 lab=LCB6}
C {lab_pin.sym} 9120 130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 9120 100 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 9820 -30 0 0 {name=l113 lab=LRB}
C {lab_pin.sym} 9780 0 0 0 {name=l114 lab=SLOW}
C {lab_pin.sym} 9820 30 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 9820 0 0 0 {name=l116 lab=VDDA}
C {lab_pin.sym} 9820 70 0 0 {name=l117 lab=LRB}
C {lab_pin.sym} 9780 100 0 0 {name=l118 lab=SLOW}
C {lab_pin.sym} 9820 130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 9820 100 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 10520 -30 0 0 {name=l121 lab=LR}
C {lab_pin.sym} 10480 0 0 0 {name=l122 lab=LRB}
C {lab_pin.sym} 10520 30 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 10520 0 0 0 {name=l124 lab=VDDA}
C {lab_pin.sym} 10520 70 0 0 {name=l125 lab=LR}
C {lab_pin.sym} 10480 100 0 0 {name=l126 lab=LRB}
C {lab_pin.sym} 10520 130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 10520 100 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 11220 -30 0 0 {name=l129 lab=LF0}
C {lab_pin.sym} 11180 0 0 0 {name=l130 lab=F0}
C {lab_pin.sym} 11220 30 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 11220 0 0 0 {name=l132 lab=VDDA}
C {lab_pin.sym} 11220 70 0 0 {name=l133 lab=LF0}
C {lab_pin.sym} 11180 100 0 0 {name=l134 lab=F0}
C {lab_pin.sym} 11220 130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 11220 100 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 11920 -30 0 0 {name=l137 lab=LF1}
C {lab_pin.sym} 11880 0 0 0 {name=l138 lab=F1}
C {lab_pin.sym} 11920 30 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 11920 0 0 0 {name=l140 lab=VDDA}
C {lab_pin.sym} 11920 70 0 0 {name=l141 lab=LF1}
C {lab_pin.sym} 11880 100 0 0 {name=l142 lab=F1}
C {lab_pin.sym} 11920 130 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 11920 100 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 12620 -30 0 0 {name=l145 lab=LF2}
C {lab_pin.sym} 12580 0 0 0 {name=l146 lab=F2}
C {lab_pin.sym} 12620 30 0 0 {name=l147 lab=VDDA}
C {lab_pin.sym} 12620 0 0 0 {name=l148 lab=VDDA}
C {lab_pin.sym} 12620 70 0 0 {name=l149 lab=LF2}
C {lab_pin.sym} 12580 100 0 0 {name=l150 lab=F2}
C {lab_pin.sym} 12620 130 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 12620 100 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 13320 -30 0 0 {name=l153 lab=LF3}
C {lab_pin.sym} 13280 0 0 0 {name=l154 lab=F3}
C {lab_pin.sym} 13320 30 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 13320 0 0 0 {name=l156 lab=VDDA}
C {lab_pin.sym} 13320 70 0 0 {name=l157 lab=LF3}
C {lab_pin.sym} 13280 100 0 0 {name=l158 lab=F3}
C {lab_pin.sym} 13320 130 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 13320 100 0 0 {name=l160 lab=VSS}
C {lab_pin.sym} 14020 -30 0 0 {name=l161 lab=LF4}
C {lab_pin.sym} 13980 0 0 0 {name=l162 lab=F4}
C {lab_pin.sym} 14020 30 0 0 {name=l163 lab=VDDA}
C {lab_pin.sym} 14020 0 0 0 {name=l164 lab=VDDA}
C {lab_pin.sym} 14020 70 0 0 {name=l165 lab=LF4}
C {lab_pin.sym} 13980 100 0 0 {name=l166 lab=F4}
C {lab_pin.sym} 14020 130 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 14020 100 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 14720 -30 0 0 {name=l169 lab=LF5}
C {lab_pin.sym} 14680 0 0 0 {name=l170 lab=F5}
C {lab_pin.sym} 14720 30 0 0 {name=l171 lab=VDDA}
C {lab_pin.sym} 14720 0 0 0 {name=l172 lab=VDDA}
C {lab_pin.sym} 14720 70 0 0 {name=l173 lab=LF5}
C {lab_pin.sym} 14680 100 0 0 {name=l174 lab=F5}
C {lab_pin.sym} 14720 130 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 14720 100 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 15420 -30 0 0 {name=l177 lab=LV1}
C {lab_pin.sym} 15380 0 0 0 {name=l178 lab=V1}
C {lab_pin.sym} 15420 30 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 15420 0 0 0 {name=l180 lab=VDDA}
C {lab_pin.sym} 15420 70 0 0 {name=l181 lab=LV1}
C {lab_pin.sym} 15380 100 0 0 {name=l182 lab=V1}
C {lab_pin.sym} 15420 130 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 15420 100 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 16120 -30 0 0 {name=l185 lab=LV2}
C {lab_pin.sym} 16080 0 0 0 {name=l186 lab=V2}
C {lab_pin.sym} 16120 30 0 0 {name=l187 lab=VDDA}
C {lab_pin.sym} 16120 0 0 0 {name=l188 lab=VDDA}
C {lab_pin.sym} 16120 70 0 0 {name=l189 lab=LV2}
C {lab_pin.sym} 16080 100 0 0 {name=l190 lab=V2}
C {lab_pin.sym} 16120 130 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 16120 100 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} 16820 -30 0 0 {name=l193 lab=LV3}
C {lab_pin.sym} 16780 0 0 0 {name=l194 lab=V3}
C {lab_pin.sym} 16820 30 0 0 {name=l195 lab=VDDA}
C {lab_pin.sym} 16820 0 0 0 {name=l196 lab=VDDA}
C {lab_pin.sym} 16820 70 0 0 {name=l197 lab=LV3}
C {lab_pin.sym} 16780 100 0 0 {name=l198 lab=V3}
C {lab_pin.sym} 16820 130 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 16820 100 0 0 {name=l200 lab=VSS}
C {lab_pin.sym} 17520 -30 0 0 {name=l201 lab=LV4}
C {lab_pin.sym} 17480 0 0 0 {name=l202 lab=V4}
C {lab_pin.sym} 17520 30 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 17520 0 0 0 {name=l204 lab=VDDA}
C {lab_pin.sym} 17520 70 0 0 {name=l205 lab=LV4}
C {lab_pin.sym} 17480 100 0 0 {name=l206 lab=V4}
C {lab_pin.sym} 17520 130 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 17520 100 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 18220 -30 0 0 {name=l209 lab=LV5}
C {lab_pin.sym} 18180 0 0 0 {name=l210 lab=V5}
C {lab_pin.sym} 18220 30 0 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 18220 0 0 0 {name=l212 lab=VDDA}
C {lab_pin.sym} 18220 70 0 0 {name=l213 lab=LV5}
C {lab_pin.sym} 18180 100 0 0 {name=l214 lab=V5}
C {lab_pin.sym} 18220 130 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 18220 100 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 18920 -30 0 0 {name=l217 lab=LV6}
C {lab_pin.sym} 18880 0 0 0 {name=l218 lab=V6}
C {lab_pin.sym} 18920 30 0 0 {name=l219 lab=VDDA}
C {lab_pin.sym} 18920 0 0 0 {name=l220 lab=VDDA}
C {lab_pin.sym} 18920 70 0 0 {name=l221 lab=LV6}
C {lab_pin.sym} 18880 100 0 0 {name=l222 lab=V6}
C {lab_pin.sym} 18920 130 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 18920 100 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 19620 -30 0 0 {name=l225 lab=LV7}
C {lab_pin.sym} 19580 0 0 0 {name=l226 lab=V7}
C {lab_pin.sym} 19620 30 0 0 {name=l227 lab=VDDA}
C {lab_pin.sym} 19620 0 0 0 {name=l228 lab=VDDA}
C {lab_pin.sym} 19620 70 0 0 {name=l229 lab=LV7}
C {lab_pin.sym} 19580 100 0 0 {name=l230 lab=V7}
C {lab_pin.sym} 19620 130 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 19620 100 0 0 {name=l232 lab=VSS}
C {lab_pin.sym} 20320 -30 0 0 {name=l233 lab=LV8}
C {lab_pin.sym} 20280 0 0 0 {name=l234 lab=V8}
C {lab_pin.sym} 20320 30 0 0 {name=l235 lab=VDDA}
C {lab_pin.sym} 20320 0 0 0 {name=l236 lab=VDDA}
C {lab_pin.sym} 20320 70 0 0 {name=l237 lab=LV8}
C {lab_pin.sym} 20280 100 0 0 {name=l238 lab=V8}
C {lab_pin.sym} 20320 130 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 20320 100 0 0 {name=l240 lab=VSS}
C {lab_pin.sym} 20980 0 0 0 {name=l241 lab=CLR}
C {lab_pin.sym} 21020 30 0 0 {name=l242 lab=VDDA}
C {lab_pin.sym} 21020 0 0 0 {name=l243 lab=VDDA}
C {lab_pin.sym} 20980 100 0 0 {name=l244 lab=CLR}
C {lab_pin.sym} 21020 130 0 0 {name=l245 lab=VSS}
C {lab_pin.sym} 21020 100 0 0 {name=l246 lab=VSS}
C {lab_pin.sym} 21720 -30 0 0 {name=l247 lab=LCLR}
C {lab_pin.sym} 21720 30 0 0 {name=l248 lab=VDDA}
C {lab_pin.sym} 21720 0 0 0 {name=l249 lab=VDDA}
C {lab_pin.sym} 21720 70 0 0 {name=l250 lab=LCLR}
C {lab_pin.sym} 21720 130 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 21720 100 0 0 {name=l252 lab=VSS}
C {lab_pin.sym} 22380 0 0 0 {name=l253 lab=ENABLE4}
C {lab_pin.sym} 22420 30 0 0 {name=l254 lab=VDDA}
C {lab_pin.sym} 22420 0 0 0 {name=l255 lab=VDDA}
C {lab_pin.sym} 22380 100 0 0 {name=l256 lab=ENABLE4}
C {lab_pin.sym} 22420 130 0 0 {name=l257 lab=VSS}
C {lab_pin.sym} 22420 100 0 0 {name=l258 lab=VSS}
C {lab_pin.sym} 23120 -30 0 0 {name=l259 lab=LENABLE4}
C {lab_pin.sym} 23120 30 0 0 {name=l260 lab=VDDA}
C {lab_pin.sym} 23120 0 0 0 {name=l261 lab=VDDA}
C {lab_pin.sym} 23120 70 0 0 {name=l262 lab=LENABLE4}
C {lab_pin.sym} 23120 130 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 23120 100 0 0 {name=l264 lab=VSS}
N 21020 -30 21040 -30 {lab=CLRB}
N 21040 -30 21040 190 {lab=CLRB}
N 21020 70 21050 70 {lab=CLRB}
N 21050 70 21050 190 {lab=CLRB}
N 21680 0 21660 0 {lab=CLRB}
N 21660 0 21660 190 {lab=CLRB}
N 21680 100 21650 100 {lab=CLRB}
N 21650 100 21650 190 {lab=CLRB}
N 22420 -30 22440 -30 {lab=ENABLE4B}
N 22440 -30 22440 210 {lab=ENABLE4B}
N 22420 70 22450 70 {lab=ENABLE4B}
N 22450 70 22450 210 {lab=ENABLE4B}
N 23080 0 23060 0 {lab=ENABLE4B}
N 23060 0 23060 210 {lab=ENABLE4B}
N 23080 100 23050 100 {lab=ENABLE4B}
N 23050 100 23050 210 {lab=ENABLE4B}
N 21040 190 21660 190 {lab=CLRB}
C {lab_wire.sym} 21040 190 0 0 {name=l265 sig_type=std_logic lab=CLRB}
N 22440 210 23060 210 {lab=ENABLE4B}
C {lab_wire.sym} 22440 210 0 0 {name=l266 sig_type=std_logic lab=ENABLE4B}
T {Generated by cells/gen/codedrv.py: edit the script and rerun make sheets, not this sheet} -600 -120 0 0 0.3 0.3 {}
