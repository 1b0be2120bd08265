v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {opin.sym} -600 40 0 0 {name=p2 lab=OUTP}
C {opin.sym} -600 80 0 0 {name=p3 lab=OUTN}
C {iopin.sym} -600 120 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -600 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=CLKB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
T {input stage, small load on the CLK source} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {pfet twice the nfet width for equal edges} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 lab=AP}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDDA}
T {in-phase path, matches the pass gate delay} 440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=AP}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=CLKB}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
T {as MP2P} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP3P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=AP}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
T {predriver} 840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN3P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 70 0 0 {name=l21 lab=BP}
C {lab_pin.sym} 780 100 0 0 {name=l22 lab=AP}
C {lab_pin.sym} 820 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 100 0 0 {name=l24 lab=VSS}
T {as MP3P} 840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP4P L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=BP}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
T {output stage, drives the lead cell inputs of about 40 fF} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN4P L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 1180 100 0 0 {name=l30 lab=BP}
C {lab_pin.sym} 1220 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l32 lab=VSS}
T {as MP4P} 1240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MTN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=CLKB}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=AN}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=VSS}
T {always-on pass gate, delay equal to one inverter} 440 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MTP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 480 0 0 {name=l37 lab=CLKB}
C {lab_pin.sym} 380 450 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 420 420 0 0 {name=l39 lab=AN}
C {lab_pin.sym} 420 450 0 0 {name=l40 lab=VDDA}
T {pass gate pfet} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MP3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 0 {name=l41 lab=BN}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=AN}
C {lab_pin.sym} 820 270 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=VDDA}
T {predriver, as MP3P} 840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN3N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=BN}
C {lab_pin.sym} 780 400 0 0 {name=l46 lab=AN}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=VSS}
T {as MP3P} 840 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MP4N L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l49 lab=OUTN}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=BN}
C {lab_pin.sym} 1220 270 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VDDA}
T {output stage, as MP4P} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN4N L=0.15 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=BN}
C {lab_pin.sym} 1220 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l56 lab=VSS}
T {as MP4P} 1240 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MXP1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l57 lab=BN}
C {lab_pin.sym} 1580 0 0 0 {name=l58 lab=BP}
C {lab_pin.sym} 1620 -30 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 1620 0 0 0 {name=l60 lab=VDDA}
T {weak cross-coupling, pulls the complementary edges together} 1640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MXN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l61 lab=BN}
C {lab_pin.sym} 1580 100 0 0 {name=l62 lab=BP}
C {lab_pin.sym} 1620 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1620 100 0 0 {name=l64 lab=VSS}
T {as MXP1} 1640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MXP2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l65 lab=BP}
C {lab_pin.sym} 1580 300 0 0 {name=l66 lab=BN}
C {lab_pin.sym} 1620 270 0 0 {name=l67 lab=VDDA}
C {lab_pin.sym} 1620 300 0 0 {name=l68 lab=VDDA}
T {as MXP1} 1640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MXN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l69 lab=BP}
C {lab_pin.sym} 1580 400 0 0 {name=l70 lab=BN}
C {lab_pin.sym} 1620 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l72 lab=VSS}
T {as MXP1} 1640 410 0 0 0.2 0.2 {}
