v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=PH}
C {ipin.sym} -600 40 0 0 {name=p2 lab=SMP}
C {ipin.sym} -600 80 0 0 {name=p3 lab=EN}
C {opin.sym} -600 120 0 0 {name=p4 lab=INP}
C {opin.sym} -600 160 0 0 {name=p5 lab=INN}
C {opin.sym} -600 200 0 0 {name=p6 lab=S}
C {opin.sym} -600 240 0 0 {name=p7 lab=SB}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -600 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nfet, so the two inverted copies cross near mid-supply} -260 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MIN L=0.65 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long, so its falling edge delays the sampled phase by the sampler's late sampling instant} -260 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDP L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {twice the nfet, as MIP} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MDN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {L 0.3 for a little matching at small load} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MA0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum switches, fully on for rail-to-rail phases} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MA0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MA0N} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MB0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MA0N} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MB0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MA0N} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MA0N} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MA1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MA0N} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MA0N} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MB1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MA0N} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, the only toggle load on the phase} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MCIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCIP} 940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MCEP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MCIP, holds the toggle while the unit is stopped} 640 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MCEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCIP} 940 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MCDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MCIP} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MCDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MCIP} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum latch switches, the toggle runs once a period} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MMN} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MMIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MMN} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MMIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MMN} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MMKP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum keeper} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MMKP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MMKP1, on while the phase is low} 1540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MMKN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MMKP1} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MMKN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MMKP1} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MMN} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MMN} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MSIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives four swap gates, four steering gates and the next inverter} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet for equal edges} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSKP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum keeper} 2140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MSKP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSKP1, on while the phase is high} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MSKN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSKP1} 2140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MSKN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSKP1} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSIP} 2440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSIN} 2440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 0 0 0 {name=l1 lab=SMP}
C {lab_pin.sym} -280 30 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} -280 0 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} -320 150 0 0 {name=l4 lab=SMP}
C {lab_pin.sym} -280 180 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} -280 150 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VDDA}
C {lab_pin.sym} 20 180 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=INP}
C {lab_pin.sym} 280 0 0 0 {name=l12 lab=SB}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 320 120 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 280 150 0 0 {name=l15 lab=S}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VDDA}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 320 300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 320 420 0 0 {name=l20 lab=INN}
C {lab_pin.sym} 280 450 0 0 {name=l21 lab=S}
C {lab_pin.sym} 320 450 0 0 {name=l22 lab=VDDA}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=INN}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=S}
C {lab_pin.sym} 620 0 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 620 120 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 580 150 0 0 {name=l27 lab=SB}
C {lab_pin.sym} 620 150 0 0 {name=l28 lab=VDDA}
C {lab_pin.sym} 620 270 0 0 {name=l29 lab=INP}
C {lab_pin.sym} 580 300 0 0 {name=l30 lab=S}
C {lab_pin.sym} 620 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 420 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 580 450 0 0 {name=l33 lab=SB}
C {lab_pin.sym} 620 450 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l35 lab=PH}
C {lab_pin.sym} 920 30 0 0 {name=l36 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 880 150 0 0 {name=l38 lab=PH}
C {lab_pin.sym} 920 150 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l40 lab=EN}
C {lab_pin.sym} 620 630 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 620 600 0 0 {name=l42 lab=VDDA}
C {lab_pin.sym} 880 600 0 0 {name=l43 lab=EN}
C {lab_pin.sym} 920 630 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 920 600 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 920 330 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 920 300 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 920 480 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1220 30 0 0 {name=l50 lab=SB}
C {lab_pin.sym} 1220 0 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 180 0 0 {name=l52 lab=SB}
C {lab_pin.sym} 1220 150 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 1220 330 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1220 300 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 1220 480 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1520 30 0 0 {name=l58 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 1520 150 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 1520 300 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 480 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 1520 450 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1820 150 0 0 {name=l65 lab=VDDA}
C {lab_pin.sym} 1820 270 0 0 {name=l66 lab=S}
C {lab_pin.sym} 1820 330 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1820 300 0 0 {name=l68 lab=VDDA}
C {lab_pin.sym} 1820 420 0 0 {name=l69 lab=S}
C {lab_pin.sym} 1820 480 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1820 450 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2080 0 0 0 {name=l72 lab=S}
C {lab_pin.sym} 2120 30 0 0 {name=l73 lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 2120 150 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 2120 300 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2080 450 0 0 {name=l77 lab=S}
C {lab_pin.sym} 2120 480 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 2120 450 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l80 lab=SB}
C {lab_pin.sym} 2380 0 0 0 {name=l81 lab=S}
C {lab_pin.sym} 2420 30 0 0 {name=l82 lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 2420 120 0 0 {name=l84 lab=SB}
C {lab_pin.sym} 2380 150 0 0 {name=l85 lab=S}
C {lab_pin.sym} 2420 180 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 2420 150 0 0 {name=l87 lab=VSS}
N -280 -30 -260 -30 {lab=smpb}
N -260 -30 -260 870 {lab=smpb}
N -280 120 -250 120 {lab=smpb}
N -250 120 -250 870 {lab=smpb}
N 20 -30 40 -30 {lab=smpd}
N 40 -30 40 890 {lab=smpd}
N -20 0 -40 0 {lab=smpb}
N -40 0 -40 870 {lab=smpb}
N 20 120 50 120 {lab=smpd}
N 50 120 50 890 {lab=smpd}
N -20 150 -50 150 {lab=smpb}
N -50 150 -50 870 {lab=smpb}
N 320 30 340 30 {lab=smpd}
N 340 30 340 890 {lab=smpd}
N 320 180 350 180 {lab=smpd}
N 350 180 350 890 {lab=smpd}
N 320 330 360 330 {lab=smpb}
N 360 330 360 870 {lab=smpb}
N 320 480 370 480 {lab=smpb}
N 370 480 370 870 {lab=smpb}
N 620 30 640 30 {lab=smpd}
N 640 30 640 890 {lab=smpd}
N 620 180 650 180 {lab=smpd}
N 650 180 650 890 {lab=smpd}
N 620 330 660 330 {lab=smpb}
N 660 330 660 870 {lab=smpb}
N 620 480 670 480 {lab=smpb}
N 670 480 670 870 {lab=smpb}
N 920 -30 940 -30 {lab=phi}
N 940 -30 940 810 {lab=phi}
N 920 120 950 120 {lab=phi}
N 950 120 950 810 {lab=phi}
N 920 180 960 180 {lab=cstack}
N 960 180 960 690 {lab=cstack}
N 620 570 680 570 {lab=phi}
N 680 570 680 810 {lab=phi}
N 920 570 970 570 {lab=cstack}
N 970 570 970 690 {lab=cstack}
N 920 270 980 270 {lab=phd}
N 980 270 980 790 {lab=phd}
N 880 300 860 300 {lab=phi}
N 860 300 860 810 {lab=phi}
N 920 420 990 420 {lab=phd}
N 990 420 990 790 {lab=phd}
N 880 450 850 450 {lab=phi}
N 850 450 850 810 {lab=phi}
N 1220 -30 1240 -30 {lab=m}
N 1240 -30 1240 710 {lab=m}
N 1180 0 1160 0 {lab=phd}
N 1160 0 1160 790 {lab=phd}
N 1220 120 1250 120 {lab=m}
N 1250 120 1250 710 {lab=m}
N 1180 150 1150 150 {lab=phi}
N 1150 150 1150 810 {lab=phi}
N 1220 270 1260 270 {lab=mb}
N 1260 270 1260 730 {lab=mb}
N 1180 300 1140 300 {lab=m}
N 1140 300 1140 710 {lab=m}
N 1220 420 1270 420 {lab=mb}
N 1270 420 1270 730 {lab=mb}
N 1180 450 1130 450 {lab=m}
N 1130 450 1130 710 {lab=m}
N 1520 -30 1540 -30 {lab=mkp}
N 1540 -30 1540 770 {lab=mkp}
N 1480 0 1460 0 {lab=mb}
N 1460 0 1460 730 {lab=mb}
N 1520 120 1550 120 {lab=m}
N 1550 120 1550 710 {lab=m}
N 1480 150 1450 150 {lab=phd}
N 1450 150 1450 790 {lab=phd}
N 1520 180 1560 180 {lab=mkp}
N 1560 180 1560 770 {lab=mkp}
N 1520 270 1570 270 {lab=m}
N 1570 270 1570 710 {lab=m}
N 1480 300 1440 300 {lab=phi}
N 1440 300 1440 810 {lab=phi}
N 1520 330 1580 330 {lab=mkn}
N 1580 330 1580 750 {lab=mkn}
N 1520 420 1590 420 {lab=mkn}
N 1590 420 1590 750 {lab=mkn}
N 1480 450 1430 450 {lab=mb}
N 1430 450 1430 730 {lab=mb}
N 1820 -30 1840 -30 {lab=x}
N 1840 -30 1840 910 {lab=x}
N 1780 0 1760 0 {lab=phi}
N 1760 0 1760 810 {lab=phi}
N 1820 30 1850 30 {lab=mb}
N 1850 30 1850 730 {lab=mb}
N 1820 120 1860 120 {lab=x}
N 1860 120 1860 910 {lab=x}
N 1780 150 1750 150 {lab=phd}
N 1750 150 1750 790 {lab=phd}
N 1820 180 1870 180 {lab=mb}
N 1870 180 1870 730 {lab=mb}
N 1780 300 1740 300 {lab=x}
N 1740 300 1740 910 {lab=x}
N 1780 450 1730 450 {lab=x}
N 1730 450 1730 910 {lab=x}
N 2120 -30 2140 -30 {lab=skp}
N 2140 -30 2140 850 {lab=skp}
N 2120 120 2150 120 {lab=x}
N 2150 120 2150 910 {lab=x}
N 2080 150 2060 150 {lab=phi}
N 2060 150 2060 810 {lab=phi}
N 2120 180 2160 180 {lab=skp}
N 2160 180 2160 850 {lab=skp}
N 2120 270 2170 270 {lab=x}
N 2170 270 2170 910 {lab=x}
N 2080 300 2050 300 {lab=phd}
N 2050 300 2050 790 {lab=phd}
N 2120 330 2180 330 {lab=skn}
N 2180 330 2180 830 {lab=skn}
N 2120 420 2190 420 {lab=skn}
N 2190 420 2190 830 {lab=skn}
N -260 870 670 870 {lab=smpb}
C {lab_wire.sym} -260 870 0 0 {name=l88 sig_type=std_logic lab=smpb}
N 40 890 650 890 {lab=smpd}
C {lab_wire.sym} 40 890 0 0 {name=l89 sig_type=std_logic lab=smpd}
N 680 810 2060 810 {lab=phi}
C {lab_wire.sym} 940 810 0 0 {name=l90 sig_type=std_logic lab=phi}
N 960 690 970 690 {lab=cstack}
C {lab_wire.sym} 960 690 0 0 {name=l91 sig_type=std_logic lab=cstack}
N 980 790 2050 790 {lab=phd}
C {lab_wire.sym} 980 790 0 0 {name=l92 sig_type=std_logic lab=phd}
N 1130 710 1570 710 {lab=m}
C {lab_wire.sym} 1240 710 0 0 {name=l93 sig_type=std_logic lab=m}
N 1260 730 1870 730 {lab=mb}
C {lab_wire.sym} 1260 730 0 0 {name=l94 sig_type=std_logic lab=mb}
N 1540 770 1560 770 {lab=mkp}
C {lab_wire.sym} 1540 770 0 0 {name=l95 sig_type=std_logic lab=mkp}
N 1580 750 1590 750 {lab=mkn}
C {lab_wire.sym} 1580 750 0 0 {name=l96 sig_type=std_logic lab=mkn}
N 1730 910 2170 910 {lab=x}
C {lab_wire.sym} 1840 910 0 0 {name=l97 sig_type=std_logic lab=x}
N 2140 850 2160 850 {lab=skp}
C {lab_wire.sym} 2140 850 0 0 {name=l98 sig_type=std_logic lab=skp}
N 2180 830 2190 830 {lab=skn}
C {lab_wire.sym} 2180 830 0 0 {name=l99 sig_type=std_logic lab=skn}
T {Generated by cells/gen/chopper.py: edit the script and rerun make sheets, not this sheet} -600 -120 0 0 0.3 0.3 {}
