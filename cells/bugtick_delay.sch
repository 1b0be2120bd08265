v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {opin.sym} -600 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -600 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=C0}
C {ipin.sym} -600 200 0 0 {name=p6 lab=C1}
C {ipin.sym} -600 240 0 0 {name=p7 lab=C2}
C {ipin.sym} -600 280 0 0 {name=p8 lab=C3}
C {ipin.sym} -600 320 0 0 {name=p9 lab=C4}
C {ipin.sym} -600 360 0 0 {name=p10 lab=C5}
C {ipin.sym} -600 400 0 0 {name=p11 lab=C6}
C {ipin.sym} -600 440 0 0 {name=p12 lab=CB0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=CB1}
C {ipin.sym} -600 520 0 0 {name=p14 lab=CB2}
C {ipin.sym} -600 560 0 0 {name=p15 lab=CB3}
C {ipin.sym} -600 600 0 0 {name=p16 lab=CB4}
C {ipin.sym} -600 640 0 0 {name=p17 lab=CB5}
C {ipin.sym} -600 680 0 0 {name=p18 lab=CB6}
C {ipin.sym} -600 720 0 0 {name=p19 lab=F0}
C {ipin.sym} -600 760 0 0 {name=p20 lab=F1}
C {ipin.sym} -600 800 0 0 {name=p21 lab=F2}
C {ipin.sym} -600 840 0 0 {name=p22 lab=F3}
C {ipin.sym} -600 880 0 0 {name=p23 lab=F4}
C {ipin.sym} -600 920 0 0 {name=p24 lab=F5}
C {ipin.sym} -600 960 0 0 {name=p25 lab=V}
C {ipin.sym} -600 1000 0 0 {name=p26 lab=R}
C {ipin.sym} -600 1040 0 0 {name=p27 lab=RB}
C {iopin.sym} -600 1080 0 0 {name=p28 lab=VDDA}
C {iopin.sym} -600 1120 0 0 {name=p29 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.5 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak pfet sets the rate, about 240 fF a node at lock; L = 0.5 keeps the gate load on the driving cell small} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.66 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nfet for equal rise and fall with the pfet} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP2 L=0.5 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MP1} 40 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.66 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MN1} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak cross-coupled pair: pulls P and N through their crossing together, so a skew between the halves dies out along the line instead of alternating from tap to tap} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MP3} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MP4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MP3} 40 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MN4 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MP3} 40 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MTNC0N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two fingers share the node-side drain, so the off state adds one junction} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MTPC0N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MCC0N L=0.9 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 0, 1 units of 0.45 um2; the unit sets a span that covers the slow rate at ff_cold} 2540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MTNC1N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two fingers share the node-side drain, so the off state adds one junction} 1540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MTPC1N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 150 0 0 {name=MCC1N L=0.9 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 1, 2 units} 2540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MTNC2N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two fingers share the node-side drain, so the off state adds one junction} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MTPC2N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MCC2N L=0.9 W=2.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 2, 4 units} 2540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MTNC3N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two fingers share the node-side drain, so the off state adds one junction} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=MTPC3N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=MCC3N L=0.9 W=4.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 3, 8 units} 2540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MTNC4N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two fingers share the node-side drain, so the off state adds one junction} 1540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MTPC4N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MCC4N L=0.9 W=8.0 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 4, 16 units} 2540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MTNC5N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two fingers share the node-side drain, so the off state adds one junction} 1540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 750 0 0 {name=MTPC5N L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 750 0 0 {name=MCC5N L=0.9 W=16.0 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 5, 32 units} 2540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MTNC6N L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {four fingers, so the 64-unit bit keeps its share of the delay at ss} 1540 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MTPC6N L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MCC6N L=0.9 W=32.0 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {coarse bit 6, 64 units} 2540 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=MTNRN L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {range switch, as coarse bit 6} 1540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1050 0 0 {name=MTPRN L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as the nfet of this switch} 2040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1050 0 0 {name=MCRN L=0.9 W=36.0 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {range bank, 36 fingers of 0.9 um2, spare at both ends of the slow rate at ss_hot and ff_cold} 2540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MF0N L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fine bit 0, one unit; L = 0.3 gives about 23 ps at tt, the least that keeps 2 % tracking at ff_cold slow} 1540 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1350 0 0 {name=MF1N L=0.3 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fine bit 1, 2 units} 1540 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MF2N L=0.3 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fine bit 2, 4 units} 1540 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1650 0 0 {name=MF3N L=0.3 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fine bit 3, 8 units} 1540 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MF4N L=0.3 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fine bit 4, 16 units} 1540 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1950 0 0 {name=MF5N L=0.3 W=13.44 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {fine bit 5, 32 units} 1540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2100 0 0 {name=MVN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {vernier, one fine unit} 1540 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=MTNC0P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC0N} 3540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MTPC0P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC0N} 4040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 0 0 0 {name=MCC0P L=0.9 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC0N} 4540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 150 0 0 {name=MTNC1P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC1N} 3540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 150 0 0 {name=MTPC1P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC1N} 4040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 150 0 0 {name=MCC1P L=0.9 W=1.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC1N} 4540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MTNC2P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC2N} 3540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 300 0 0 {name=MTPC2P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC2N} 4040 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 300 0 0 {name=MCC2P L=0.9 W=2.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC2N} 4540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 450 0 0 {name=MTNC3P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC3N} 3540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 450 0 0 {name=MTPC3P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC3N} 4040 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 450 0 0 {name=MCC3P L=0.9 W=4.0 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC3N} 4540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MTNC4P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC4N} 3540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 600 0 0 {name=MTPC4P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC4N} 4040 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 600 0 0 {name=MCC4P L=0.9 W=8.0 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC4N} 4540 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 750 0 0 {name=MTNC5P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC5N} 3540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 750 0 0 {name=MTPC5P L=0.15 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC5N} 4040 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 750 0 0 {name=MCC5P L=0.9 W=16.0 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC5N} 4540 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 900 0 0 {name=MTNC6P L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNC6N} 3540 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 900 0 0 {name=MTPC6P L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPC6N} 4040 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 900 0 0 {name=MCC6P L=0.9 W=32.0 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCC6N} 4540 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1050 0 0 {name=MTNRP L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MTNRN} 3540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 1050 0 0 {name=MTPRP L=0.15 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MTPRN} 4040 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1050 0 0 {name=MCRP L=0.9 W=36.0 nf=36 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCRN} 4540 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1200 0 0 {name=MF0P L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MF0N} 3540 1210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1350 0 0 {name=MF1P L=0.3 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MF1N} 3540 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1500 0 0 {name=MF2P L=0.3 W=1.68 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MF2N} 3540 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1650 0 0 {name=MF3P L=0.3 W=3.36 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MF3N} 3540 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1800 0 0 {name=MF4P L=0.3 W=6.72 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MF4N} 3540 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1950 0 0 {name=MF5P L=0.3 W=13.44 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MF5N} 3540 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 2100 0 0 {name=MVP L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MVN} 3540 2110 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=OUTN}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=OUTP}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=OUTP}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 20 670 0 0 {name=l17 lab=OUTN}
C {lab_pin.sym} -20 700 0 0 {name=l18 lab=OUTP}
C {lab_pin.sym} 20 730 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 20 700 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 20 770 0 0 {name=l21 lab=OUTN}
C {lab_pin.sym} -20 800 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 20 830 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l24 lab=VSS}
C {lab_pin.sym} 20 970 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} -20 1000 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 20 1030 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 20 1000 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 20 1070 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} -20 1100 0 0 {name=l30 lab=OUTN}
C {lab_pin.sym} 20 1130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 1520 -30 0 0 {name=l33 lab=OUTN}
C {lab_pin.sym} 1480 0 0 0 {name=l34 lab=C0}
C {lab_pin.sym} 1520 0 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2020 -30 0 0 {name=l36 lab=OUTN}
C {lab_pin.sym} 1980 0 0 0 {name=l37 lab=CB0}
C {lab_pin.sym} 2020 0 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 2520 -30 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2520 30 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 2520 0 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1520 120 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 1480 150 0 0 {name=l43 lab=C1}
C {lab_pin.sym} 1520 150 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 2020 120 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 1980 150 0 0 {name=l46 lab=CB1}
C {lab_pin.sym} 2020 150 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 2520 120 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 2520 180 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 2520 150 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 1520 270 0 0 {name=l51 lab=OUTN}
C {lab_pin.sym} 1480 300 0 0 {name=l52 lab=C2}
C {lab_pin.sym} 1520 300 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 2020 270 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 1980 300 0 0 {name=l55 lab=CB2}
C {lab_pin.sym} 2020 300 0 0 {name=l56 lab=VDDA}
C {lab_pin.sym} 2520 270 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2520 330 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 2520 300 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1520 420 0 0 {name=l60 lab=OUTN}
C {lab_pin.sym} 1480 450 0 0 {name=l61 lab=C3}
C {lab_pin.sym} 1520 450 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2020 420 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 1980 450 0 0 {name=l64 lab=CB3}
C {lab_pin.sym} 2020 450 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 2520 420 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2520 480 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2520 450 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=OUTN}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=C4}
C {lab_pin.sym} 1520 600 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 570 0 0 {name=l72 lab=OUTN}
C {lab_pin.sym} 1980 600 0 0 {name=l73 lab=CB4}
C {lab_pin.sym} 2020 600 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 2520 570 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2520 630 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2520 600 0 0 {name=l77 lab=VSS}
C {lab_pin.sym} 1520 720 0 0 {name=l78 lab=OUTN}
C {lab_pin.sym} 1480 750 0 0 {name=l79 lab=C5}
C {lab_pin.sym} 1520 750 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 2020 720 0 0 {name=l81 lab=OUTN}
C {lab_pin.sym} 1980 750 0 0 {name=l82 lab=CB5}
C {lab_pin.sym} 2020 750 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 2520 720 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2520 780 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 2520 750 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1520 870 0 0 {name=l87 lab=OUTN}
C {lab_pin.sym} 1480 900 0 0 {name=l88 lab=C6}
C {lab_pin.sym} 1520 900 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2020 870 0 0 {name=l90 lab=OUTN}
C {lab_pin.sym} 1980 900 0 0 {name=l91 lab=CB6}
C {lab_pin.sym} 2020 900 0 0 {name=l92 lab=VDDA}
C {lab_pin.sym} 2520 870 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2520 930 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 2520 900 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1520 1020 0 0 {name=l96 lab=OUTN}
C {lab_pin.sym} 1480 1050 0 0 {name=l97 lab=R}
C {lab_pin.sym} 1520 1050 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 2020 1020 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 1980 1050 0 0 {name=l100 lab=RB}
C {lab_pin.sym} 2020 1050 0 0 {name=l101 lab=VDDA}
C {lab_pin.sym} 2520 1020 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 2520 1080 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 2520 1050 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1520 1170 0 0 {name=l105 lab=F0}
C {lab_pin.sym} 1480 1200 0 0 {name=l106 lab=OUTN}
C {lab_pin.sym} 1520 1230 0 0 {name=l107 lab=F0}
C {lab_pin.sym} 1520 1200 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1520 1320 0 0 {name=l109 lab=F1}
C {lab_pin.sym} 1480 1350 0 0 {name=l110 lab=OUTN}
C {lab_pin.sym} 1520 1380 0 0 {name=l111 lab=F1}
C {lab_pin.sym} 1520 1350 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1520 1470 0 0 {name=l113 lab=F2}
C {lab_pin.sym} 1480 1500 0 0 {name=l114 lab=OUTN}
C {lab_pin.sym} 1520 1530 0 0 {name=l115 lab=F2}
C {lab_pin.sym} 1520 1500 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1520 1620 0 0 {name=l117 lab=F3}
C {lab_pin.sym} 1480 1650 0 0 {name=l118 lab=OUTN}
C {lab_pin.sym} 1520 1680 0 0 {name=l119 lab=F3}
C {lab_pin.sym} 1520 1650 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1520 1770 0 0 {name=l121 lab=F4}
C {lab_pin.sym} 1480 1800 0 0 {name=l122 lab=OUTN}
C {lab_pin.sym} 1520 1830 0 0 {name=l123 lab=F4}
C {lab_pin.sym} 1520 1800 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1520 1920 0 0 {name=l125 lab=F5}
C {lab_pin.sym} 1480 1950 0 0 {name=l126 lab=OUTN}
C {lab_pin.sym} 1520 1980 0 0 {name=l127 lab=F5}
C {lab_pin.sym} 1520 1950 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 1520 2070 0 0 {name=l129 lab=V}
C {lab_pin.sym} 1480 2100 0 0 {name=l130 lab=OUTN}
C {lab_pin.sym} 1520 2130 0 0 {name=l131 lab=V}
C {lab_pin.sym} 1520 2100 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 3520 -30 0 0 {name=l133 lab=OUTP}
C {lab_pin.sym} 3480 0 0 0 {name=l134 lab=C0}
C {lab_pin.sym} 3520 0 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 4020 -30 0 0 {name=l136 lab=OUTP}
C {lab_pin.sym} 3980 0 0 0 {name=l137 lab=CB0}
C {lab_pin.sym} 4020 0 0 0 {name=l138 lab=VDDA}
C {lab_pin.sym} 4520 -30 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 4520 30 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 4520 0 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 3520 120 0 0 {name=l142 lab=OUTP}
C {lab_pin.sym} 3480 150 0 0 {name=l143 lab=C1}
C {lab_pin.sym} 3520 150 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 4020 120 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 3980 150 0 0 {name=l146 lab=CB1}
C {lab_pin.sym} 4020 150 0 0 {name=l147 lab=VDDA}
C {lab_pin.sym} 4520 120 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 4520 180 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 4520 150 0 0 {name=l150 lab=VSS}
C {lab_pin.sym} 3520 270 0 0 {name=l151 lab=OUTP}
C {lab_pin.sym} 3480 300 0 0 {name=l152 lab=C2}
C {lab_pin.sym} 3520 300 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 4020 270 0 0 {name=l154 lab=OUTP}
C {lab_pin.sym} 3980 300 0 0 {name=l155 lab=CB2}
C {lab_pin.sym} 4020 300 0 0 {name=l156 lab=VDDA}
C {lab_pin.sym} 4520 270 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 4520 330 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 4520 300 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 3520 420 0 0 {name=l160 lab=OUTP}
C {lab_pin.sym} 3480 450 0 0 {name=l161 lab=C3}
C {lab_pin.sym} 3520 450 0 0 {name=l162 lab=VSS}
C {lab_pin.sym} 4020 420 0 0 {name=l163 lab=OUTP}
C {lab_pin.sym} 3980 450 0 0 {name=l164 lab=CB3}
C {lab_pin.sym} 4020 450 0 0 {name=l165 lab=VDDA}
C {lab_pin.sym} 4520 420 0 0 {name=l166 lab=VSS}
C {lab_pin.sym} 4520 480 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 4520 450 0 0 {name=l168 lab=VSS}
C {lab_pin.sym} 3520 570 0 0 {name=l169 lab=OUTP}
C {lab_pin.sym} 3480 600 0 0 {name=l170 lab=C4}
C {lab_pin.sym} 3520 600 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 4020 570 0 0 {name=l172 lab=OUTP}
C {lab_pin.sym} 3980 600 0 0 {name=l173 lab=CB4}
C {lab_pin.sym} 4020 600 0 0 {name=l174 lab=VDDA}
C {lab_pin.sym} 4520 570 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 4520 630 0 0 {name=l176 lab=VSS}
C {lab_pin.sym} 4520 600 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 3520 720 0 0 {name=l178 lab=OUTP}
C {lab_pin.sym} 3480 750 0 0 {name=l179 lab=C5}
C {lab_pin.sym} 3520 750 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 4020 720 0 0 {name=l181 lab=OUTP}
C {lab_pin.sym} 3980 750 0 0 {name=l182 lab=CB5}
C {lab_pin.sym} 4020 750 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 4520 720 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} 4520 780 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} 4520 750 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 3520 870 0 0 {name=l187 lab=OUTP}
C {lab_pin.sym} 3480 900 0 0 {name=l188 lab=C6}
C {lab_pin.sym} 3520 900 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 4020 870 0 0 {name=l190 lab=OUTP}
C {lab_pin.sym} 3980 900 0 0 {name=l191 lab=CB6}
C {lab_pin.sym} 4020 900 0 0 {name=l192 lab=VDDA}
C {lab_pin.sym} 4520 870 0 0 {name=l193 lab=VSS}
C {lab_pin.sym} 4520 930 0 0 {name=l194 lab=VSS}
C {lab_pin.sym} 4520 900 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 3520 1020 0 0 {name=l196 lab=OUTP}
C {lab_pin.sym} 3480 1050 0 0 {name=l197 lab=R}
C {lab_pin.sym} 3520 1050 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} 4020 1020 0 0 {name=l199 lab=OUTP}
C {lab_pin.sym} 3980 1050 0 0 {name=l200 lab=RB}
C {lab_pin.sym} 4020 1050 0 0 {name=l201 lab=VDDA}
C {lab_pin.sym} 4520 1020 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 4520 1080 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 4520 1050 0 0 {name=l204 lab=VSS}
C {lab_pin.sym} 3520 1170 0 0 {name=l205 lab=F0}
C {lab_pin.sym} 3480 1200 0 0 {name=l206 lab=OUTP}
C {lab_pin.sym} 3520 1230 0 0 {name=l207 lab=F0}
C {lab_pin.sym} 3520 1200 0 0 {name=l208 lab=VSS}
C {lab_pin.sym} 3520 1320 0 0 {name=l209 lab=F1}
C {lab_pin.sym} 3480 1350 0 0 {name=l210 lab=OUTP}
C {lab_pin.sym} 3520 1380 0 0 {name=l211 lab=F1}
C {lab_pin.sym} 3520 1350 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} 3520 1470 0 0 {name=l213 lab=F2}
C {lab_pin.sym} 3480 1500 0 0 {name=l214 lab=OUTP}
C {lab_pin.sym} 3520 1530 0 0 {name=l215 lab=F2}
C {lab_pin.sym} 3520 1500 0 0 {name=l216 lab=VSS}
C {lab_pin.sym} 3520 1620 0 0 {name=l217 lab=F3}
C {lab_pin.sym} 3480 1650 0 0 {name=l218 lab=OUTP}
C {lab_pin.sym} 3520 1680 0 0 {name=l219 lab=F3}
C {lab_pin.sym} 3520 1650 0 0 {name=l220 lab=VSS}
C {lab_pin.sym} 3520 1770 0 0 {name=l221 lab=F4}
C {lab_pin.sym} 3480 1800 0 0 {name=l222 lab=OUTP}
C {lab_pin.sym} 3520 1830 0 0 {name=l223 lab=F4}
C {lab_pin.sym} 3520 1800 0 0 {name=l224 lab=VSS}
C {lab_pin.sym} 3520 1920 0 0 {name=l225 lab=F5}
C {lab_pin.sym} 3480 1950 0 0 {name=l226 lab=OUTP}
C {lab_pin.sym} 3520 1980 0 0 {name=l227 lab=F5}
C {lab_pin.sym} 3520 1950 0 0 {name=l228 lab=VSS}
C {lab_pin.sym} 3520 2070 0 0 {name=l229 lab=V}
C {lab_pin.sym} 3480 2100 0 0 {name=l230 lab=OUTP}
C {lab_pin.sym} 3520 2130 0 0 {name=l231 lab=V}
C {lab_pin.sym} 3520 2100 0 0 {name=l232 lab=VSS}
N 1520 30 1540 30 {lab=XC0N}
N 1540 30 1540 2190 {lab=XC0N}
N 2020 30 2040 30 {lab=XC0N}
N 2040 30 2040 2190 {lab=XC0N}
N 2480 0 2460 0 {lab=XC0N}
N 2460 0 2460 2190 {lab=XC0N}
N 1520 180 1550 180 {lab=XC1N}
N 1550 180 1550 2230 {lab=XC1N}
N 2020 180 2050 180 {lab=XC1N}
N 2050 180 2050 2230 {lab=XC1N}
N 2480 150 2450 150 {lab=XC1N}
N 2450 150 2450 2230 {lab=XC1N}
N 1520 330 1560 330 {lab=XC2N}
N 1560 330 1560 2270 {lab=XC2N}
N 2020 330 2060 330 {lab=XC2N}
N 2060 330 2060 2270 {lab=XC2N}
N 2480 300 2440 300 {lab=XC2N}
N 2440 300 2440 2270 {lab=XC2N}
N 1520 480 1570 480 {lab=XC3N}
N 1570 480 1570 2310 {lab=XC3N}
N 2020 480 2070 480 {lab=XC3N}
N 2070 480 2070 2310 {lab=XC3N}
N 2480 450 2430 450 {lab=XC3N}
N 2430 450 2430 2310 {lab=XC3N}
N 1520 630 1580 630 {lab=XC4N}
N 1580 630 1580 2350 {lab=XC4N}
N 2020 630 2080 630 {lab=XC4N}
N 2080 630 2080 2350 {lab=XC4N}
N 2480 600 2420 600 {lab=XC4N}
N 2420 600 2420 2350 {lab=XC4N}
N 1520 780 1590 780 {lab=XC5N}
N 1590 780 1590 2390 {lab=XC5N}
N 2020 780 2090 780 {lab=XC5N}
N 2090 780 2090 2390 {lab=XC5N}
N 2480 750 2410 750 {lab=XC5N}
N 2410 750 2410 2390 {lab=XC5N}
N 1520 930 1600 930 {lab=XC6N}
N 1600 930 1600 2430 {lab=XC6N}
N 2020 930 2100 930 {lab=XC6N}
N 2100 930 2100 2430 {lab=XC6N}
N 2480 900 2400 900 {lab=XC6N}
N 2400 900 2400 2430 {lab=XC6N}
N 1520 1080 1610 1080 {lab=XRN}
N 1610 1080 1610 2470 {lab=XRN}
N 2020 1080 2110 1080 {lab=XRN}
N 2110 1080 2110 2470 {lab=XRN}
N 2480 1050 2390 1050 {lab=XRN}
N 2390 1050 2390 2470 {lab=XRN}
N 3520 30 3540 30 {lab=XC0P}
N 3540 30 3540 2210 {lab=XC0P}
N 4020 30 4040 30 {lab=XC0P}
N 4040 30 4040 2210 {lab=XC0P}
N 4480 0 4460 0 {lab=XC0P}
N 4460 0 4460 2210 {lab=XC0P}
N 3520 180 3550 180 {lab=XC1P}
N 3550 180 3550 2250 {lab=XC1P}
N 4020 180 4050 180 {lab=XC1P}
N 4050 180 4050 2250 {lab=XC1P}
N 4480 150 4450 150 {lab=XC1P}
N 4450 150 4450 2250 {lab=XC1P}
N 3520 330 3560 330 {lab=XC2P}
N 3560 330 3560 2290 {lab=XC2P}
N 4020 330 4060 330 {lab=XC2P}
N 4060 330 4060 2290 {lab=XC2P}
N 4480 300 4440 300 {lab=XC2P}
N 4440 300 4440 2290 {lab=XC2P}
N 3520 480 3570 480 {lab=XC3P}
N 3570 480 3570 2330 {lab=XC3P}
N 4020 480 4070 480 {lab=XC3P}
N 4070 480 4070 2330 {lab=XC3P}
N 4480 450 4430 450 {lab=XC3P}
N 4430 450 4430 2330 {lab=XC3P}
N 3520 630 3580 630 {lab=XC4P}
N 3580 630 3580 2370 {lab=XC4P}
N 4020 630 4080 630 {lab=XC4P}
N 4080 630 4080 2370 {lab=XC4P}
N 4480 600 4420 600 {lab=XC4P}
N 4420 600 4420 2370 {lab=XC4P}
N 3520 780 3590 780 {lab=XC5P}
N 3590 780 3590 2410 {lab=XC5P}
N 4020 780 4090 780 {lab=XC5P}
N 4090 780 4090 2410 {lab=XC5P}
N 4480 750 4410 750 {lab=XC5P}
N 4410 750 4410 2410 {lab=XC5P}
N 3520 930 3600 930 {lab=XC6P}
N 3600 930 3600 2450 {lab=XC6P}
N 4020 930 4100 930 {lab=XC6P}
N 4100 930 4100 2450 {lab=XC6P}
N 4480 900 4400 900 {lab=XC6P}
N 4400 900 4400 2450 {lab=XC6P}
N 3520 1080 3610 1080 {lab=XRP}
N 3610 1080 3610 2490 {lab=XRP}
N 4020 1080 4110 1080 {lab=XRP}
N 4110 1080 4110 2490 {lab=XRP}
N 4480 1050 4390 1050 {lab=XRP}
N 4390 1050 4390 2490 {lab=XRP}
N 1540 2190 2460 2190 {lab=XC0N}
C {lab_wire.sym} 1540 2190 0 0 {name=l233 sig_type=std_logic lab=XC0N}
N 1550 2230 2450 2230 {lab=XC1N}
C {lab_wire.sym} 1550 2230 0 0 {name=l234 sig_type=std_logic lab=XC1N}
N 1560 2270 2440 2270 {lab=XC2N}
C {lab_wire.sym} 1560 2270 0 0 {name=l235 sig_type=std_logic lab=XC2N}
N 1570 2310 2430 2310 {lab=XC3N}
C {lab_wire.sym} 1570 2310 0 0 {name=l236 sig_type=std_logic lab=XC3N}
N 1580 2350 2420 2350 {lab=XC4N}
C {lab_wire.sym} 1580 2350 0 0 {name=l237 sig_type=std_logic lab=XC4N}
N 1590 2390 2410 2390 {lab=XC5N}
C {lab_wire.sym} 1590 2390 0 0 {name=l238 sig_type=std_logic lab=XC5N}
N 1600 2430 2400 2430 {lab=XC6N}
C {lab_wire.sym} 1600 2430 0 0 {name=l239 sig_type=std_logic lab=XC6N}
N 1610 2470 2390 2470 {lab=XRN}
C {lab_wire.sym} 1610 2470 0 0 {name=l240 sig_type=std_logic lab=XRN}
N 3540 2210 4460 2210 {lab=XC0P}
C {lab_wire.sym} 3540 2210 0 0 {name=l241 sig_type=std_logic lab=XC0P}
N 3550 2250 4450 2250 {lab=XC1P}
C {lab_wire.sym} 3550 2250 0 0 {name=l242 sig_type=std_logic lab=XC1P}
N 3560 2290 4440 2290 {lab=XC2P}
C {lab_wire.sym} 3560 2290 0 0 {name=l243 sig_type=std_logic lab=XC2P}
N 3570 2330 4430 2330 {lab=XC3P}
C {lab_wire.sym} 3570 2330 0 0 {name=l244 sig_type=std_logic lab=XC3P}
N 3580 2370 4420 2370 {lab=XC4P}
C {lab_wire.sym} 3580 2370 0 0 {name=l245 sig_type=std_logic lab=XC4P}
N 3590 2410 4410 2410 {lab=XC5P}
C {lab_wire.sym} 3590 2410 0 0 {name=l246 sig_type=std_logic lab=XC5P}
N 3600 2450 4400 2450 {lab=XC6P}
C {lab_wire.sym} 3600 2450 0 0 {name=l247 sig_type=std_logic lab=XC6P}
N 3610 2490 4390 2490 {lab=XRP}
C {lab_wire.sym} 3610 2490 0 0 {name=l248 sig_type=std_logic lab=XRP}
T {Generated by cells/gen/delay.py: edit the script and rerun make sheets, not this sheet} -600 -120 0 0 0.3 0.3 {}
