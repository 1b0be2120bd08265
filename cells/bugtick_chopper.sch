v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=PH}
C {ipin.sym} -600 40 0 0 {name=p2 lab=SMP}
C {opin.sym} -600 80 0 0 {name=p3 lab=INP}
C {opin.sym} -600 120 0 0 {name=p4 lab=INN}
C {opin.sym} -600 160 0 0 {name=p5 lab=S}
C {opin.sym} -600 200 0 0 {name=p6 lab=SB}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDP L=0.3 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=smpb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SMP}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {twice the nfet, so the complement crosses the sampled phase near mid-supply} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MDN L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=smpb}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=SMP}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {L 0.3 for a little matching at small load} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MA0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=SB}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=SMP}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
T {minimum switches, fully on for rail-to-rail phases} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MA0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 280 150 0 0 {name=l14 lab=S}
C {lab_pin.sym} 320 180 0 0 {name=l15 lab=SMP}
C {lab_pin.sym} 320 150 0 0 {name=l16 lab=VDDA}
T {as MA0N} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MB0N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=SB}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=smpb}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=VSS}
T {as MA0N} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MB0P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l21 lab=INN}
C {lab_pin.sym} 280 450 0 0 {name=l22 lab=S}
C {lab_pin.sym} 320 480 0 0 {name=l23 lab=smpb}
C {lab_pin.sym} 320 450 0 0 {name=l24 lab=VDDA}
T {as MA0N} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MA1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=S}
C {lab_pin.sym} 620 30 0 0 {name=l27 lab=SMP}
C {lab_pin.sym} 620 0 0 0 {name=l28 lab=VSS}
T {as MA0N} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 150 0 0 {name=MA1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l29 lab=INN}
C {lab_pin.sym} 580 150 0 0 {name=l30 lab=SB}
C {lab_pin.sym} 620 180 0 0 {name=l31 lab=SMP}
C {lab_pin.sym} 620 150 0 0 {name=l32 lab=VDDA}
T {as MA0N} 640 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=INP}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=S}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=smpb}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=VSS}
T {as MA0N} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MB1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l37 lab=INP}
C {lab_pin.sym} 580 450 0 0 {name=l38 lab=SB}
C {lab_pin.sym} 620 480 0 0 {name=l39 lab=smpb}
C {lab_pin.sym} 620 450 0 0 {name=l40 lab=VDDA}
T {as MA0N} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MCIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l41 lab=phi}
C {lab_pin.sym} 880 0 0 0 {name=l42 lab=PH}
C {lab_pin.sym} 920 30 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=VDDA}
T {minimum, the only toggle load on the phase} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MCIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l45 lab=phi}
C {lab_pin.sym} 880 150 0 0 {name=l46 lab=PH}
C {lab_pin.sym} 920 180 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 150 0 0 {name=l48 lab=VSS}
T {as MCIP} 940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MCDP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l49 lab=phd}
C {lab_pin.sym} 880 300 0 0 {name=l50 lab=phi}
C {lab_pin.sym} 920 330 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 920 300 0 0 {name=l52 lab=VDDA}
T {as MCIP} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MCDN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l53 lab=phd}
C {lab_pin.sym} 880 450 0 0 {name=l54 lab=phi}
C {lab_pin.sym} 920 480 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 920 450 0 0 {name=l56 lab=VSS}
T {as MCIP} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MMN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l57 lab=m}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=phd}
C {lab_pin.sym} 1220 30 0 0 {name=l59 lab=SB}
C {lab_pin.sym} 1220 0 0 0 {name=l60 lab=VSS}
T {minimum latch switches, the toggle runs once a period} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MMP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l61 lab=m}
C {lab_pin.sym} 1180 150 0 0 {name=l62 lab=phi}
C {lab_pin.sym} 1220 180 0 0 {name=l63 lab=SB}
C {lab_pin.sym} 1220 150 0 0 {name=l64 lab=VDDA}
T {as MMN} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MMIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l65 lab=mb}
C {lab_pin.sym} 1180 300 0 0 {name=l66 lab=m}
C {lab_pin.sym} 1220 330 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1220 300 0 0 {name=l68 lab=VDDA}
T {as MMN} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MMIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l69 lab=mb}
C {lab_pin.sym} 1180 450 0 0 {name=l70 lab=m}
C {lab_pin.sym} 1220 480 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1220 450 0 0 {name=l72 lab=VSS}
T {as MMN} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MMKP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l73 lab=mkp}
C {lab_pin.sym} 1480 0 0 0 {name=l74 lab=mb}
C {lab_pin.sym} 1520 30 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 1520 0 0 0 {name=l76 lab=VDDA}
T {minimum keeper} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MMKP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l77 lab=m}
C {lab_pin.sym} 1480 150 0 0 {name=l78 lab=phd}
C {lab_pin.sym} 1520 180 0 0 {name=l79 lab=mkp}
C {lab_pin.sym} 1520 150 0 0 {name=l80 lab=VDDA}
T {as MMKP1, on while the phase is low} 1540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MMKN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l81 lab=m}
C {lab_pin.sym} 1480 300 0 0 {name=l82 lab=phi}
C {lab_pin.sym} 1520 330 0 0 {name=l83 lab=mkn}
C {lab_pin.sym} 1520 300 0 0 {name=l84 lab=VSS}
T {as MMKP1} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MMKN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l85 lab=mkn}
C {lab_pin.sym} 1480 450 0 0 {name=l86 lab=mb}
C {lab_pin.sym} 1520 480 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 450 0 0 {name=l88 lab=VSS}
T {as MMKP1} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l89 lab=x}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=phi}
C {lab_pin.sym} 1820 30 0 0 {name=l91 lab=mb}
C {lab_pin.sym} 1820 0 0 0 {name=l92 lab=VSS}
T {as MMN} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l93 lab=x}
C {lab_pin.sym} 1780 150 0 0 {name=l94 lab=phd}
C {lab_pin.sym} 1820 180 0 0 {name=l95 lab=mb}
C {lab_pin.sym} 1820 150 0 0 {name=l96 lab=VDDA}
T {as MMN} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 300 0 0 {name=MSIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l97 lab=S}
C {lab_pin.sym} 1780 300 0 0 {name=l98 lab=x}
C {lab_pin.sym} 1820 330 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 1820 300 0 0 {name=l100 lab=VDDA}
T {drives four swap gates, four steering gates and the next inverter} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=l101 lab=S}
C {lab_pin.sym} 1780 450 0 0 {name=l102 lab=x}
C {lab_pin.sym} 1820 480 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 450 0 0 {name=l104 lab=VSS}
T {half the pfet for equal edges} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSKP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l105 lab=skp}
C {lab_pin.sym} 2080 0 0 0 {name=l106 lab=S}
C {lab_pin.sym} 2120 30 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l108 lab=VDDA}
T {minimum keeper} 2140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MSKP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l109 lab=x}
C {lab_pin.sym} 2080 150 0 0 {name=l110 lab=phi}
C {lab_pin.sym} 2120 180 0 0 {name=l111 lab=skp}
C {lab_pin.sym} 2120 150 0 0 {name=l112 lab=VDDA}
T {as MSKP1, on while the phase is high} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MSKN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l113 lab=x}
C {lab_pin.sym} 2080 300 0 0 {name=l114 lab=phd}
C {lab_pin.sym} 2120 330 0 0 {name=l115 lab=skn}
C {lab_pin.sym} 2120 300 0 0 {name=l116 lab=VSS}
T {as MSKP1} 2140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MSKN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l117 lab=skn}
C {lab_pin.sym} 2080 450 0 0 {name=l118 lab=S}
C {lab_pin.sym} 2120 480 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2120 450 0 0 {name=l120 lab=VSS}
T {as MSKP1} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l121 lab=SB}
C {lab_pin.sym} 2380 0 0 0 {name=l122 lab=S}
C {lab_pin.sym} 2420 30 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l124 lab=VDDA}
T {as MSIP} 2440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l125 lab=SB}
C {lab_pin.sym} 2380 150 0 0 {name=l126 lab=S}
C {lab_pin.sym} 2420 180 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 2420 150 0 0 {name=l128 lab=VSS}
T {as MSIN} 2440 160 0 0 0.2 0.2 {}
T {Generated by cells/gen/chopper.py: edit the script and rerun make sheets, not this sheet} -600 -120 0 0 0.3 0.3 {}
