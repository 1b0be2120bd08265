v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 40 0 0 {name=p1 lab=CK}
C {ipin.sym} -600 80 0 0 {name=p2 lab=INAP}
C {ipin.sym} -600 120 0 0 {name=p3 lab=INAN}
C {ipin.sym} -600 160 0 0 {name=p4 lab=INBP}
C {ipin.sym} -600 200 0 0 {name=p5 lab=INBN}
C {opin.sym} -600 240 0 0 {name=p6 lab=Q}
C {opin.sym} -600 280 0 0 {name=p7 lab=QB}
C {iopin.sym} -600 320 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -600 360 0 0 {name=p9 lab=VSS}
T {input pairs and tail} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MAP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l1 lab=sumleft}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=INAP}
C {lab_pin.sym} 20 290 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=VSS}
T {0.42 um2 of gate: about 4 fF on the tap node, offset is left to the chopper} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 260 0 0 {name=MBN L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 230 0 0 {name=l5 lab=sumleft}
C {lab_pin.sym} 300 260 0 0 {name=l6 lab=INBN}
C {lab_pin.sym} 340 290 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 340 260 0 0 {name=l8 lab=VSS}
T {as MAP} 380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MAN L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l9 lab=sumright}
C {lab_pin.sym} 620 260 0 0 {name=l10 lab=INAN}
C {lab_pin.sym} 660 290 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 660 260 0 0 {name=l12 lab=VSS}
T {as MAP} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MBP L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l13 lab=sumright}
C {lab_pin.sym} 940 260 0 0 {name=l14 lab=INBP}
C {lab_pin.sym} 980 290 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 980 260 0 0 {name=l16 lab=VSS}
T {as MAP} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 230 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1260 260 0 0 {name=l18 lab=CK}
C {lab_pin.sym} 1300 290 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1300 260 0 0 {name=l20 lab=VSS}
T {tail switch, wider than one input so the inputs set the current} 1340 300 0 0 0.2 0.2 {}
T {cross-coupled latch} -100 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNL L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l21 lab=latchleft}
C {lab_pin.sym} -20 520 0 0 {name=l22 lab=latchright}
C {lab_pin.sym} 20 550 0 0 {name=l23 lab=sumleft}
C {lab_pin.sym} 20 520 0 0 {name=l24 lab=VSS}
T {L 0.3: its offset is divided by the input pairs' gain} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=MNR L=0.3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 490 0 0 {name=l25 lab=latchright}
C {lab_pin.sym} 300 520 0 0 {name=l26 lab=latchleft}
C {lab_pin.sym} 340 550 0 0 {name=l27 lab=sumright}
C {lab_pin.sym} 340 520 0 0 {name=l28 lab=VSS}
T {as MNL} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=MPL L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l29 lab=latchleft}
C {lab_pin.sym} 620 520 0 0 {name=l30 lab=latchright}
C {lab_pin.sym} 660 490 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 660 520 0 0 {name=l32 lab=VDDA}
T {acts late in regeneration, so minimum L} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=MPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l33 lab=latchright}
C {lab_pin.sym} 940 520 0 0 {name=l34 lab=latchleft}
C {lab_pin.sym} 980 490 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 980 520 0 0 {name=l36 lab=VDDA}
T {as MPL} 1020 560 0 0 0.2 0.2 {}
T {precharge} -100 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MRLL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l37 lab=latchleft}
C {lab_pin.sym} -20 780 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 20 750 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 20 780 0 0 {name=l40 lab=VDDA}
T {minimum: a reset phase of tens of ns charges a few fF} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 780 0 0 {name=MRLR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l41 lab=latchright}
C {lab_pin.sym} 300 780 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 340 750 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 340 780 0 0 {name=l44 lab=VDDA}
T {as MRLL} 380 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 780 0 0 {name=MRSL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l45 lab=sumleft}
C {lab_pin.sym} 620 780 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 660 750 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 660 780 0 0 {name=l48 lab=VDDA}
T {resets the sum node too, so no charge is left from the last decision} 700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 780 0 0 {name=MRSR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l49 lab=sumright}
C {lab_pin.sym} 940 780 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 980 750 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 980 780 0 0 {name=l52 lab=VDDA}
T {as MRSL} 1020 820 0 0 0.2 0.2 {}
T {NAND latch holds the decision through reset} -100 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MQP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l53 lab=Q}
C {lab_pin.sym} -20 1040 0 0 {name=l54 lab=latchright}
C {lab_pin.sym} 20 1010 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 20 1040 0 0 {name=l56 lab=VDDA}
T {minimum: drives only the other NAND and the chopper's output stage} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1040 0 0 {name=MQP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l57 lab=Q}
C {lab_pin.sym} 300 1040 0 0 {name=l58 lab=QB}
C {lab_pin.sym} 340 1010 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 340 1040 0 0 {name=l60 lab=VDDA}
T {as MQP1} 380 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=MQN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1010 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 620 1040 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 660 1070 0 0 {name=l63 lab=qstack}
C {lab_pin.sym} 660 1040 0 0 {name=l64 lab=VSS}
T {W 0.84 in series: same pull-down as the pull-up} 700 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=MQN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l65 lab=qstack}
C {lab_pin.sym} 940 1040 0 0 {name=l66 lab=latchright}
C {lab_pin.sym} 980 1070 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 980 1040 0 0 {name=l68 lab=VSS}
T {latch node at the bottom of the stack on both sides, so both see the same gate load} 1020 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=MQBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l69 lab=QB}
C {lab_pin.sym} 1260 1040 0 0 {name=l70 lab=latchleft}
C {lab_pin.sym} 1300 1010 0 0 {name=l71 lab=VDDA}
C {lab_pin.sym} 1300 1040 0 0 {name=l72 lab=VDDA}
T {as MQP1} 1340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MQBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l73 lab=QB}
C {lab_pin.sym} 1580 1040 0 0 {name=l74 lab=Q}
C {lab_pin.sym} 1620 1010 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 1620 1040 0 0 {name=l76 lab=VDDA}
T {as MQP1} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1040 0 0 {name=MQBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l77 lab=QB}
C {lab_pin.sym} 1900 1040 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1940 1070 0 0 {name=l79 lab=qbstack}
C {lab_pin.sym} 1940 1040 0 0 {name=l80 lab=VSS}
T {as MQN1} 1980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1040 0 0 {name=MQBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l81 lab=qbstack}
C {lab_pin.sym} 2220 1040 0 0 {name=l82 lab=latchleft}
C {lab_pin.sym} 2260 1070 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 2260 1040 0 0 {name=l84 lab=VSS}
T {as MQN2} 2300 1080 0 0 0.2 0.2 {}
