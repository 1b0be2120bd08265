v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 40 0 0 {name=p1 lab=INP}
C {iopin.sym} -600 80 0 0 {name=p2 lab=INN}
C {iopin.sym} -600 120 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -600 160 0 0 {name=p4 lab=VSS}
T {INP side: an on switch to a comparator gate and an off switch, as one chopper input sees them} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MONPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=gatep}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=VSS}
T {as the chopper's swap switches} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=MONPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l5 lab=gatep}
C {lab_pin.sym} 300 260 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 340 260 0 0 {name=l8 lab=VDDA}
T {as MONPN} 380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MOFFPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 620 260 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 660 290 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 660 260 0 0 {name=l12 lab=VSS}
T {off switch: only its junction at INP counts} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 260 0 0 {name=MOFFPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 940 260 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 980 230 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 980 260 0 0 {name=l16 lab=VDDA}
T {as MOFFPN} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MSIDEPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 1260 260 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1300 290 0 0 {name=l19 lab=gatep}
C {lab_pin.sym} 1300 260 0 0 {name=l20 lab=VSS}
T {the other pair's off switch on the same comparator input} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 260 0 0 {name=MSIDEPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 1580 260 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 1620 230 0 0 {name=l23 lab=gatep}
C {lab_pin.sym} 1620 260 0 0 {name=l24 lab=VDDA}
T {as MSIDEPN} 1660 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 260 0 0 {name=MINP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 230 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1900 260 0 0 {name=l26 lab=gatep}
C {lab_pin.sym} 1940 290 0 0 {name=l27 lab=common}
C {lab_pin.sym} 1940 260 0 0 {name=l28 lab=VSS}
T {the comparator's input device as in reset: drain precharged, source left to follow} 1980 300 0 0 0.2 0.2 {}
T {INN side, as INP} -100 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MONNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l29 lab=gaten}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=VDDA}
C {lab_pin.sym} 20 550 0 0 {name=l31 lab=INN}
C {lab_pin.sym} 20 520 0 0 {name=l32 lab=VSS}
T {as MONPN} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=MONNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l33 lab=gaten}
C {lab_pin.sym} 300 520 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 340 490 0 0 {name=l35 lab=INN}
C {lab_pin.sym} 340 520 0 0 {name=l36 lab=VDDA}
T {as MONPP} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MOFFNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 620 520 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 660 550 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 660 520 0 0 {name=l40 lab=VSS}
T {as MOFFPN} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=MOFFNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 940 520 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 980 490 0 0 {name=l43 lab=INN}
C {lab_pin.sym} 980 520 0 0 {name=l44 lab=VDDA}
T {as MOFFPP} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MSIDENN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 1260 520 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 1300 550 0 0 {name=l47 lab=gaten}
C {lab_pin.sym} 1300 520 0 0 {name=l48 lab=VSS}
T {as MSIDEPN} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=MSIDENP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1580 520 0 0 {name=l50 lab=VDDA}
C {lab_pin.sym} 1620 490 0 0 {name=l51 lab=gaten}
C {lab_pin.sym} 1620 520 0 0 {name=l52 lab=VDDA}
T {as MSIDEPP} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MINN L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1900 520 0 0 {name=l54 lab=gaten}
C {lab_pin.sym} 1940 550 0 0 {name=l55 lab=common}
C {lab_pin.sym} 1940 520 0 0 {name=l56 lab=VSS}
T {as MINP} 1980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 520 0 0 {name=MTAIL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 490 0 0 {name=l57 lab=common}
C {lab_pin.sym} 2220 520 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2260 550 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2260 520 0 0 {name=l60 lab=VSS}
T {the comparator's tail, held off} 2300 560 0 0 0.2 0.2 {}
