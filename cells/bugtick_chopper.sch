v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 40 0 0 {name=p1 lab=TAPP}
C {ipin.sym} -600 80 0 0 {name=p2 lab=TAPN}
C {ipin.sym} -600 120 0 0 {name=p3 lab=REFP}
C {ipin.sym} -600 160 0 0 {name=p4 lab=REFN}
C {ipin.sym} -600 200 0 0 {name=p5 lab=PH}
C {ipin.sym} -600 240 0 0 {name=p6 lab=EN}
C {ipin.sym} -600 280 0 0 {name=p7 lab=DEC}
C {opin.sym} -600 320 0 0 {name=p8 lab=INAP}
C {opin.sym} -600 360 0 0 {name=p9 lab=INAN}
C {opin.sym} -600 400 0 0 {name=p10 lab=INBP}
C {opin.sym} -600 440 0 0 {name=p11 lab=INBN}
C {opin.sym} -600 480 0 0 {name=p12 lab=CK}
C {opin.sym} -600 520 0 0 {name=p13 lab=EDGE}
C {iopin.sym} -600 560 0 0 {name=p14 lab=VDDA}
C {iopin.sym} -600 600 0 0 {name=p15 lab=VSS}
T {clock gate} -100 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPG1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l1 lab=CKB}
C {lab_pin.sym} -20 260 0 0 {name=l2 lab=PH}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 260 0 0 {name=l4 lab=VDDA}
T {NAND of PH and EN, so CKB is the inverted gated phase} 60 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 260 0 0 {name=MPG2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l5 lab=CKB}
C {lab_pin.sym} 300 260 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 340 230 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 340 260 0 0 {name=l8 lab=VDDA}
T {as MPG1} 380 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MNG1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 230 0 0 {name=l9 lab=CKB}
C {lab_pin.sym} 620 260 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 660 290 0 0 {name=l11 lab=gstack}
C {lab_pin.sym} 660 260 0 0 {name=l12 lab=VSS}
T {PH at the output end of the stack, EN is static} 700 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MNG2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 230 0 0 {name=l13 lab=gstack}
C {lab_pin.sym} 940 260 0 0 {name=l14 lab=EN}
C {lab_pin.sym} 980 290 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 980 260 0 0 {name=l16 lab=VSS}
T {as MNG1} 1020 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 260 0 0 {name=MPCK L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l17 lab=CK}
C {lab_pin.sym} 1260 260 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 1300 230 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1300 260 0 0 {name=l20 lab=VDDA}
T {drives the tail, the precharge gates and both flops: a sharp edge keeps the aperture short} 1340 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=MNCK L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l21 lab=CK}
C {lab_pin.sym} 1580 260 0 0 {name=l22 lab=CKB}
C {lab_pin.sym} 1620 290 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 260 0 0 {name=l24 lab=VSS}
T {half the pfet width for equal edges} 1660 300 0 0 0.2 0.2 {}
T {swap matrix: state 0 gives INA = TAP and INB = REF, state 1 the reverse} -100 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MTAPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l25 lab=INAP}
C {lab_pin.sym} -20 520 0 0 {name=l26 lab=SB}
C {lab_pin.sym} 20 550 0 0 {name=l27 lab=TAPP}
C {lab_pin.sym} 20 520 0 0 {name=l28 lab=VSS}
T {minimum: its junctions are part of every tap node's load} 60 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 520 0 0 {name=MTAPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l29 lab=INAP}
C {lab_pin.sym} 300 520 0 0 {name=l30 lab=S}
C {lab_pin.sym} 340 490 0 0 {name=l31 lab=TAPP}
C {lab_pin.sym} 340 520 0 0 {name=l32 lab=VDDA}
T {width of its nfet, so their charge injection roughly cancels} 380 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 520 0 0 {name=MTANN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 490 0 0 {name=l33 lab=INAN}
C {lab_pin.sym} 620 520 0 0 {name=l34 lab=SB}
C {lab_pin.sym} 660 550 0 0 {name=l35 lab=TAPN}
C {lab_pin.sym} 660 520 0 0 {name=l36 lab=VSS}
T {as MTAPN} 700 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 520 0 0 {name=MTANP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l37 lab=INAN}
C {lab_pin.sym} 940 520 0 0 {name=l38 lab=S}
C {lab_pin.sym} 980 490 0 0 {name=l39 lab=TAPN}
C {lab_pin.sym} 980 520 0 0 {name=l40 lab=VDDA}
T {as MTAPP} 1020 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 520 0 0 {name=MRBPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 490 0 0 {name=l41 lab=INBP}
C {lab_pin.sym} 1260 520 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 1300 550 0 0 {name=l43 lab=REFP}
C {lab_pin.sym} 1300 520 0 0 {name=l44 lab=VSS}
T {as MTAPN} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 520 0 0 {name=MRBPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l45 lab=INBP}
C {lab_pin.sym} 1580 520 0 0 {name=l46 lab=S}
C {lab_pin.sym} 1620 490 0 0 {name=l47 lab=REFP}
C {lab_pin.sym} 1620 520 0 0 {name=l48 lab=VDDA}
T {as MTAPP} 1660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 520 0 0 {name=MRBNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 490 0 0 {name=l49 lab=INBN}
C {lab_pin.sym} 1900 520 0 0 {name=l50 lab=SB}
C {lab_pin.sym} 1940 550 0 0 {name=l51 lab=REFN}
C {lab_pin.sym} 1940 520 0 0 {name=l52 lab=VSS}
T {as MTAPN} 1980 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 520 0 0 {name=MRBNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l53 lab=INBN}
C {lab_pin.sym} 2220 520 0 0 {name=l54 lab=S}
C {lab_pin.sym} 2260 490 0 0 {name=l55 lab=REFN}
C {lab_pin.sym} 2260 520 0 0 {name=l56 lab=VDDA}
T {as MTAPP} 2300 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 520 0 0 {name=MRAPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 490 0 0 {name=l57 lab=INAP}
C {lab_pin.sym} 2540 520 0 0 {name=l58 lab=S}
C {lab_pin.sym} 2580 550 0 0 {name=l59 lab=REFP}
C {lab_pin.sym} 2580 520 0 0 {name=l60 lab=VSS}
T {as MTAPN} 2620 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 520 0 0 {name=MRAPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 550 0 0 {name=l61 lab=INAP}
C {lab_pin.sym} 2860 520 0 0 {name=l62 lab=SB}
C {lab_pin.sym} 2900 490 0 0 {name=l63 lab=REFP}
C {lab_pin.sym} 2900 520 0 0 {name=l64 lab=VDDA}
T {as MTAPP} 2940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 520 0 0 {name=MRANN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 490 0 0 {name=l65 lab=INAN}
C {lab_pin.sym} 3180 520 0 0 {name=l66 lab=S}
C {lab_pin.sym} 3220 550 0 0 {name=l67 lab=REFN}
C {lab_pin.sym} 3220 520 0 0 {name=l68 lab=VSS}
T {as MTAPN} 3260 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 520 0 0 {name=MRANP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 550 0 0 {name=l69 lab=INAN}
C {lab_pin.sym} 3500 520 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 3540 490 0 0 {name=l71 lab=REFN}
C {lab_pin.sym} 3540 520 0 0 {name=l72 lab=VDDA}
T {as MTAPP} 3580 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 520 0 0 {name=MTBPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 490 0 0 {name=l73 lab=INBP}
C {lab_pin.sym} 3820 520 0 0 {name=l74 lab=S}
C {lab_pin.sym} 3860 550 0 0 {name=l75 lab=TAPP}
C {lab_pin.sym} 3860 520 0 0 {name=l76 lab=VSS}
T {as MTAPN} 3900 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 520 0 0 {name=MTBPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 550 0 0 {name=l77 lab=INBP}
C {lab_pin.sym} 4140 520 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 4180 490 0 0 {name=l79 lab=TAPP}
C {lab_pin.sym} 4180 520 0 0 {name=l80 lab=VDDA}
T {as MTAPP} 4220 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 520 0 0 {name=MTBNN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 490 0 0 {name=l81 lab=INBN}
C {lab_pin.sym} 4460 520 0 0 {name=l82 lab=S}
C {lab_pin.sym} 4500 550 0 0 {name=l83 lab=TAPN}
C {lab_pin.sym} 4500 520 0 0 {name=l84 lab=VSS}
T {as MTAPN} 4540 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 520 0 0 {name=MTBNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 550 0 0 {name=l85 lab=INBN}
C {lab_pin.sym} 4780 520 0 0 {name=l86 lab=SB}
C {lab_pin.sym} 4820 490 0 0 {name=l87 lab=TAPN}
C {lab_pin.sym} 4820 520 0 0 {name=l88 lab=VDDA}
T {as MTAPP} 4860 560 0 0 0.2 0.2 {}
T {chop state, toggled at the falling edge of CK while the comparator is in reset} -100 660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MTM1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l89 lab=TM}
C {lab_pin.sym} -20 780 0 0 {name=l90 lab=CK}
C {lab_pin.sym} 20 810 0 0 {name=l91 lab=SB}
C {lab_pin.sym} 20 780 0 0 {name=l92 lab=VSS}
T {master follows SB while CK is high} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 780 0 0 {name=MTM1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l93 lab=TM}
C {lab_pin.sym} 300 780 0 0 {name=l94 lab=CKB}
C {lab_pin.sym} 340 750 0 0 {name=l95 lab=SB}
C {lab_pin.sym} 340 780 0 0 {name=l96 lab=VDDA}
T {as MTM1N} 380 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 780 0 0 {name=MTMIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l97 lab=TMB}
C {lab_pin.sym} 620 780 0 0 {name=l98 lab=TM}
C {lab_pin.sym} 660 750 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 660 780 0 0 {name=l100 lab=VDDA}
T {minimum, loads only the slave switch and the keeper} 700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 780 0 0 {name=MTMIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 750 0 0 {name=l101 lab=TMB}
C {lab_pin.sym} 940 780 0 0 {name=l102 lab=TM}
C {lab_pin.sym} 980 810 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 980 780 0 0 {name=l104 lab=VSS}
T {as MTMIP} 1020 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 780 0 0 {name=MTFP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l105 lab=tkeepp}
C {lab_pin.sym} 1260 780 0 0 {name=l106 lab=TMB}
C {lab_pin.sym} 1300 750 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 1300 780 0 0 {name=l108 lab=VDDA}
T {master keeper, on while CK is low} 1340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 780 0 0 {name=MTFP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l109 lab=TM}
C {lab_pin.sym} 1580 780 0 0 {name=l110 lab=CK}
C {lab_pin.sym} 1620 750 0 0 {name=l111 lab=tkeepp}
C {lab_pin.sym} 1620 780 0 0 {name=l112 lab=VDDA}
T {as MTFP1} 1660 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 0 {name=MTFN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 750 0 0 {name=l113 lab=TM}
C {lab_pin.sym} 1900 780 0 0 {name=l114 lab=CKB}
C {lab_pin.sym} 1940 810 0 0 {name=l115 lab=tkeepn}
C {lab_pin.sym} 1940 780 0 0 {name=l116 lab=VSS}
T {as MTFP1} 1980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 780 0 0 {name=MTFN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 750 0 0 {name=l117 lab=tkeepn}
C {lab_pin.sym} 2220 780 0 0 {name=l118 lab=TMB}
C {lab_pin.sym} 2260 810 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2260 780 0 0 {name=l120 lab=VSS}
T {as MTFP1} 2300 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 780 0 0 {name=MTS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 750 0 0 {name=l121 lab=TSL}
C {lab_pin.sym} 2540 780 0 0 {name=l122 lab=CKB}
C {lab_pin.sym} 2580 810 0 0 {name=l123 lab=TMB}
C {lab_pin.sym} 2580 780 0 0 {name=l124 lab=VSS}
T {slave follows the master while CK is low} 2620 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 780 0 0 {name=MTS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 810 0 0 {name=l125 lab=TSL}
C {lab_pin.sym} 2860 780 0 0 {name=l126 lab=CK}
C {lab_pin.sym} 2900 750 0 0 {name=l127 lab=TMB}
C {lab_pin.sym} 2900 780 0 0 {name=l128 lab=VDDA}
T {as MTS1N} 2940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 780 0 0 {name=MTSIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 810 0 0 {name=l129 lab=S}
C {lab_pin.sym} 3180 780 0 0 {name=l130 lab=TSL}
C {lab_pin.sym} 3220 750 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 3220 780 0 0 {name=l132 lab=VDDA}
T {S drives eight switch gates and the copy flop} 3260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 780 0 0 {name=MTSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 750 0 0 {name=l133 lab=S}
C {lab_pin.sym} 3500 780 0 0 {name=l134 lab=TSL}
C {lab_pin.sym} 3540 810 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 3540 780 0 0 {name=l136 lab=VSS}
T {half the pfet width} 3580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 780 0 0 {name=MTGP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 810 0 0 {name=l137 lab=tholdp}
C {lab_pin.sym} 3820 780 0 0 {name=l138 lab=S}
C {lab_pin.sym} 3860 750 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 3860 780 0 0 {name=l140 lab=VDDA}
T {slave keeper, on while CK is high} 3900 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 780 0 0 {name=MTGP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 810 0 0 {name=l141 lab=TSL}
C {lab_pin.sym} 4140 780 0 0 {name=l142 lab=CKB}
C {lab_pin.sym} 4180 750 0 0 {name=l143 lab=tholdp}
C {lab_pin.sym} 4180 780 0 0 {name=l144 lab=VDDA}
T {as MTGP1} 4220 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 780 0 0 {name=MTGN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 750 0 0 {name=l145 lab=TSL}
C {lab_pin.sym} 4460 780 0 0 {name=l146 lab=CK}
C {lab_pin.sym} 4500 810 0 0 {name=l147 lab=tholdn}
C {lab_pin.sym} 4500 780 0 0 {name=l148 lab=VSS}
T {as MTGP1} 4540 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 780 0 0 {name=MTGN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 750 0 0 {name=l149 lab=tholdn}
C {lab_pin.sym} 4780 780 0 0 {name=l150 lab=S}
C {lab_pin.sym} 4820 810 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 4820 780 0 0 {name=l152 lab=VSS}
T {as MTGP1} 4860 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 780 0 0 {name=MTBP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 810 0 0 {name=l153 lab=SB}
C {lab_pin.sym} 5100 780 0 0 {name=l154 lab=S}
C {lab_pin.sym} 5140 750 0 0 {name=l155 lab=VDDA}
C {lab_pin.sym} 5140 780 0 0 {name=l156 lab=VDDA}
T {SB drives eight switch gates and the toggle's own input} 5180 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 780 0 0 {name=MTBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 750 0 0 {name=l157 lab=SB}
C {lab_pin.sym} 5420 780 0 0 {name=l158 lab=S}
C {lab_pin.sym} 5460 810 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 5460 780 0 0 {name=l160 lab=VSS}
T {half the pfet width} 5500 820 0 0 0.2 0.2 {}
T {copy of the chop state, taken at the rising edge of CK with the decision} -100 920 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MCM1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l161 lab=CM}
C {lab_pin.sym} -20 1040 0 0 {name=l162 lab=CKB}
C {lab_pin.sym} 20 1070 0 0 {name=l163 lab=S}
C {lab_pin.sym} 20 1040 0 0 {name=l164 lab=VSS}
T {master follows S while CK is low} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 1040 0 0 {name=MCM1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1070 0 0 {name=l165 lab=CM}
C {lab_pin.sym} 300 1040 0 0 {name=l166 lab=CK}
C {lab_pin.sym} 340 1010 0 0 {name=l167 lab=S}
C {lab_pin.sym} 340 1040 0 0 {name=l168 lab=VDDA}
T {as MCM1N} 380 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 1040 0 0 {name=MCMIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l169 lab=CMB}
C {lab_pin.sym} 620 1040 0 0 {name=l170 lab=CM}
C {lab_pin.sym} 660 1010 0 0 {name=l171 lab=VDDA}
C {lab_pin.sym} 660 1040 0 0 {name=l172 lab=VDDA}
T {minimum, loads only the slave switch and the keeper} 700 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1040 0 0 {name=MCMIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1010 0 0 {name=l173 lab=CMB}
C {lab_pin.sym} 940 1040 0 0 {name=l174 lab=CM}
C {lab_pin.sym} 980 1070 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 980 1040 0 0 {name=l176 lab=VSS}
T {as MCMIP} 1020 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 1040 0 0 {name=MCFP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l177 lab=ckeepp}
C {lab_pin.sym} 1260 1040 0 0 {name=l178 lab=CMB}
C {lab_pin.sym} 1300 1010 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 1300 1040 0 0 {name=l180 lab=VDDA}
T {master keeper, on while CK is high} 1340 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1040 0 0 {name=MCFP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l181 lab=CM}
C {lab_pin.sym} 1580 1040 0 0 {name=l182 lab=CKB}
C {lab_pin.sym} 1620 1010 0 0 {name=l183 lab=ckeepp}
C {lab_pin.sym} 1620 1040 0 0 {name=l184 lab=VDDA}
T {as MCFP1} 1660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1040 0 0 {name=MCFN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1010 0 0 {name=l185 lab=CM}
C {lab_pin.sym} 1900 1040 0 0 {name=l186 lab=CK}
C {lab_pin.sym} 1940 1070 0 0 {name=l187 lab=ckeepn}
C {lab_pin.sym} 1940 1040 0 0 {name=l188 lab=VSS}
T {as MCFP1} 1980 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1040 0 0 {name=MCFN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1010 0 0 {name=l189 lab=ckeepn}
C {lab_pin.sym} 2220 1040 0 0 {name=l190 lab=CMB}
C {lab_pin.sym} 2260 1070 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 2260 1040 0 0 {name=l192 lab=VSS}
T {as MCFP1} 2300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1040 0 0 {name=MCS1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1010 0 0 {name=l193 lab=CSL}
C {lab_pin.sym} 2540 1040 0 0 {name=l194 lab=CK}
C {lab_pin.sym} 2580 1070 0 0 {name=l195 lab=CMB}
C {lab_pin.sym} 2580 1040 0 0 {name=l196 lab=VSS}
T {slave follows the master while CK is high} 2620 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 1040 0 0 {name=MCS1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1070 0 0 {name=l197 lab=CSL}
C {lab_pin.sym} 2860 1040 0 0 {name=l198 lab=CKB}
C {lab_pin.sym} 2900 1010 0 0 {name=l199 lab=CMB}
C {lab_pin.sym} 2900 1040 0 0 {name=l200 lab=VDDA}
T {as MCS1N} 2940 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1040 0 0 {name=MCSIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1070 0 0 {name=l201 lab=C}
C {lab_pin.sym} 3180 1040 0 0 {name=l202 lab=CSL}
C {lab_pin.sym} 3220 1010 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 3220 1040 0 0 {name=l204 lab=VDDA}
T {minimum, drives two selector gates and CB} 3260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3520 1040 0 0 {name=MCSIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 1010 0 0 {name=l205 lab=C}
C {lab_pin.sym} 3500 1040 0 0 {name=l206 lab=CSL}
C {lab_pin.sym} 3540 1070 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 3540 1040 0 0 {name=l208 lab=VSS}
T {as MCSIP} 3580 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 1040 0 0 {name=MCGP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3860 1070 0 0 {name=l209 lab=choldp}
C {lab_pin.sym} 3820 1040 0 0 {name=l210 lab=C}
C {lab_pin.sym} 3860 1010 0 0 {name=l211 lab=VDDA}
C {lab_pin.sym} 3860 1040 0 0 {name=l212 lab=VDDA}
T {slave keeper, on while CK is low, so C stays static while EN is low} 3900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1040 0 0 {name=MCGP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 1070 0 0 {name=l213 lab=CSL}
C {lab_pin.sym} 4140 1040 0 0 {name=l214 lab=CK}
C {lab_pin.sym} 4180 1010 0 0 {name=l215 lab=choldp}
C {lab_pin.sym} 4180 1040 0 0 {name=l216 lab=VDDA}
T {as MCGP1} 4220 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4480 1040 0 0 {name=MCGN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4500 1010 0 0 {name=l217 lab=CSL}
C {lab_pin.sym} 4460 1040 0 0 {name=l218 lab=CKB}
C {lab_pin.sym} 4500 1070 0 0 {name=l219 lab=choldn}
C {lab_pin.sym} 4500 1040 0 0 {name=l220 lab=VSS}
T {as MCGP1} 4540 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1040 0 0 {name=MCGN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1010 0 0 {name=l221 lab=choldn}
C {lab_pin.sym} 4780 1040 0 0 {name=l222 lab=C}
C {lab_pin.sym} 4820 1070 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 4820 1040 0 0 {name=l224 lab=VSS}
T {as MCGP1} 4860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5120 1040 0 0 {name=MCBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5140 1070 0 0 {name=l225 lab=CB}
C {lab_pin.sym} 5100 1040 0 0 {name=l226 lab=C}
C {lab_pin.sym} 5140 1010 0 0 {name=l227 lab=VDDA}
C {lab_pin.sym} 5140 1040 0 0 {name=l228 lab=VDDA}
T {minimum, drives two selector gates} 5180 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 1040 0 0 {name=MCBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5460 1010 0 0 {name=l229 lab=CB}
C {lab_pin.sym} 5420 1040 0 0 {name=l230 lab=C}
C {lab_pin.sym} 5460 1070 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 5460 1040 0 0 {name=l232 lab=VSS}
T {as MCBP} 5500 1080 0 0 0.2 0.2 {}
T {EDGE is the decision XOR the copy, so it means tap late in either state} -100 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MDIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l233 lab=DECB}
C {lab_pin.sym} -20 1300 0 0 {name=l234 lab=DEC}
C {lab_pin.sym} 20 1270 0 0 {name=l235 lab=VDDA}
C {lab_pin.sym} 20 1300 0 0 {name=l236 lab=VDDA}
T {minimum, the comparator's NAND latch drives it} 60 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 1300 0 0 {name=MDIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 340 1270 0 0 {name=l237 lab=DECB}
C {lab_pin.sym} 300 1300 0 0 {name=l238 lab=DEC}
C {lab_pin.sym} 340 1330 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 340 1300 0 0 {name=l240 lab=VSS}
T {as MDIP} 380 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 1300 0 0 {name=MXAN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1270 0 0 {name=l241 lab=EDGEB}
C {lab_pin.sym} 620 1300 0 0 {name=l242 lab=CB}
C {lab_pin.sym} 660 1330 0 0 {name=l243 lab=DECB}
C {lab_pin.sym} 660 1300 0 0 {name=l244 lab=VSS}
T {passes DECB while C is low} 700 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 1300 0 0 {name=MXAP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l245 lab=EDGEB}
C {lab_pin.sym} 940 1300 0 0 {name=l246 lab=C}
C {lab_pin.sym} 980 1270 0 0 {name=l247 lab=DECB}
C {lab_pin.sym} 980 1300 0 0 {name=l248 lab=VDDA}
T {as MXAN} 1020 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1300 0 0 {name=MXBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 1270 0 0 {name=l249 lab=EDGEB}
C {lab_pin.sym} 1260 1300 0 0 {name=l250 lab=C}
C {lab_pin.sym} 1300 1330 0 0 {name=l251 lab=DEC}
C {lab_pin.sym} 1300 1300 0 0 {name=l252 lab=VSS}
T {passes DEC while C is high} 1340 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1300 0 0 {name=MXBP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l253 lab=EDGEB}
C {lab_pin.sym} 1580 1300 0 0 {name=l254 lab=CB}
C {lab_pin.sym} 1620 1270 0 0 {name=l255 lab=DEC}
C {lab_pin.sym} 1620 1300 0 0 {name=l256 lab=VDDA}
T {as MXBN} 1660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1300 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=l257 lab=EDGE}
C {lab_pin.sym} 1900 1300 0 0 {name=l258 lab=EDGEB}
C {lab_pin.sym} 1940 1270 0 0 {name=l259 lab=VDDA}
C {lab_pin.sym} 1940 1300 0 0 {name=l260 lab=VDDA}
T {drives a logic input and the power-down clamp's drain} 1980 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1300 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1270 0 0 {name=l261 lab=EDGE}
C {lab_pin.sym} 2220 1300 0 0 {name=l262 lab=EDGEB}
C {lab_pin.sym} 2260 1330 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 2260 1300 0 0 {name=l264 lab=VSS}
T {half the pfet width} 2300 1340 0 0 0.2 0.2 {}
