v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=TAPP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=TAPN}
C {opin.sym} -600 80 0 0 {name=p3 lab=PH}
C {opin.sym} -600 120 0 0 {name=p4 lab=PHB}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=XP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TAPP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {first stage, long L keeps crowbar small on the slow tap ramp} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=XP}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=TAPP}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {first stage nfet, threshold near mid-supply with MP1P} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=PH}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=XP}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
T {output stage, drives mux leg, clock gate and flop leg} 440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=PH}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=XP}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {output nfet, half the pfet width for equal edges} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=TAPN}
C {lab_pin.sym} 920 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l20 lab=VDDA}
T {as MP1P} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN1N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=XN}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=TAPN}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=VSS}
T {as MN1P} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MP2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l25 lab=PHB}
C {lab_pin.sym} 1280 0 0 0 {name=l26 lab=XN}
C {lab_pin.sym} 1320 -30 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 1320 0 0 0 {name=l28 lab=VDDA}
T {as MP2P} 1340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MN2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l29 lab=PHB}
C {lab_pin.sym} 1280 100 0 0 {name=l30 lab=XN}
C {lab_pin.sym} 1320 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l32 lab=VSS}
T {as MN2P} 1340 110 0 0 0.2 0.2 {}
