v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=PD}
C {ipin.sym} -600 20 0 0 {name=p15 lab=LOCKI}
C {iopin.sym} -600 40 0 0 {name=p2 lab=PWM}
C {opin.sym} -600 60 0 0 {name=p16 lab=LOCK}
C {iopin.sym} -600 80 0 0 {name=p3 lab=E0}
C {iopin.sym} -600 120 0 0 {name=p4 lab=E1}
C {iopin.sym} -600 160 0 0 {name=p5 lab=E2}
C {iopin.sym} -600 200 0 0 {name=p6 lab=E3}
C {iopin.sym} -600 240 0 0 {name=p7 lab=E4}
C {iopin.sym} -600 280 0 0 {name=p8 lab=E5}
C {iopin.sym} -600 320 0 0 {name=p9 lab=E6}
C {iopin.sym} -600 360 0 0 {name=p10 lab=E7}
C {iopin.sym} -600 400 0 0 {name=p11 lab=E8}
C {iopin.sym} -600 440 0 0 {name=p12 lab=VDD}
C {iopin.sym} -600 480 0 0 {name=p13 lab=VDDA}
C {iopin.sym} -600 520 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNG1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum} -60 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=pdb}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPG1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 140 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 230 0 0 {name=l5 lab=pdb}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 220 170 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNG2 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives the weak leg and ten clamp gates} 340 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=pdx}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPG2 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 540 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 230 0 0 {name=l13 lab=pdx}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=pdb}
C {lab_pin.sym} 620 170 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 200 0 0 {name=MPW L=0.5 W=3.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {about 200 uA, VDDA up within 5 cycles} 740 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 230 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=pdx}
C {lab_pin.sym} 820 170 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {start-up sense, minimum, switches once a wake} 940 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 170 0 0 {name=l21 lab=gs}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=pdb}
C {lab_pin.sym} 1020 230 0 0 {name=l23 lab=ns1}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNS2 L=2.0 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {long and weak: late threshold, slow turn-on} 1140 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=ns1}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {turns the strong leg off fast at PD} 1340 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 230 0 0 {name=l29 lab=gs}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 1420 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPS1} -60 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 530 0 0 {name=l33 lab=gs}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=VDDA}
C {lab_pin.sym} 20 470 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 500 0 0 {name=MPH0 L=0.15 W=10.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {6 x 10 um hvt: a few mV drop at 100 uA, low leakage} 140 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 530 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 180 500 0 0 {name=l38 lab=gs}
C {lab_pin.sym} 220 470 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 500 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 500 0 0 {name=MPH1 L=0.15 W=10.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {as MPH0, six legs in all} 340 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 530 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=gs}
C {lab_pin.sym} 420 470 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 420 500 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 500 0 0 {name=MPH2 L=0.15 W=10.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {as MPH0, six legs in all} 540 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 530 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 580 500 0 0 {name=l46 lab=gs}
C {lab_pin.sym} 620 470 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 620 500 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 500 0 0 {name=MPH3 L=0.15 W=10.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {as MPH0, six legs in all} 740 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 530 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=gs}
C {lab_pin.sym} 820 470 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 820 500 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 500 0 0 {name=MPH4 L=0.15 W=10.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {as MPH0, six legs in all} 940 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 530 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=gs}
C {lab_pin.sym} 1020 470 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 500 0 0 {name=MPH5 L=0.15 W=10.0 nf=1 model=pfet_01v8_hvt spiceprefix=X}
T {as MPH0, six legs in all} 1140 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 530 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=gs}
C {lab_pin.sym} 1220 470 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1220 500 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MNC0 L=20.0 W=20.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {4 x 400 um2, about 13 pF against comparator current spikes} 1340 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 470 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=VDDA}
C {lab_pin.sym} 1420 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 500 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNC1 L=20.0 W=20.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNC0} -60 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=VDDA}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNC2 L=20.0 W=20.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 140 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=VDDA}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNC3 L=20.0 W=20.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNC0} 340 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=VDDA}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNK0 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {minimum, holds a floating output} 540 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 770 0 0 {name=l77 lab=PWM}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=pdx}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 620 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNK1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 740 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 770 0 0 {name=l81 lab=E0}
C {lab_pin.sym} 780 800 0 0 {name=l82 lab=pdx}
C {lab_pin.sym} 820 830 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 820 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNK2 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 940 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 770 0 0 {name=l85 lab=E1}
C {lab_pin.sym} 980 800 0 0 {name=l86 lab=pdx}
C {lab_pin.sym} 1020 830 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=MNK3 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 1140 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 770 0 0 {name=l89 lab=E2}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=pdx}
C {lab_pin.sym} 1220 830 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1220 800 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=MNK4 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 1340 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 770 0 0 {name=l93 lab=E3}
C {lab_pin.sym} 1380 800 0 0 {name=l94 lab=pdx}
C {lab_pin.sym} 1420 830 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNK5 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} -60 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=E4}
C {lab_pin.sym} -20 1100 0 0 {name=l98 lab=pdx}
C {lab_pin.sym} 20 1130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1100 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=MNK6 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 140 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 1070 0 0 {name=l101 lab=E5}
C {lab_pin.sym} 180 1100 0 0 {name=l102 lab=pdx}
C {lab_pin.sym} 220 1130 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 220 1100 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=MNK7 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 340 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 1070 0 0 {name=l105 lab=E6}
C {lab_pin.sym} 380 1100 0 0 {name=l106 lab=pdx}
C {lab_pin.sym} 420 1130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 420 1100 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNK8 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 540 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 1070 0 0 {name=l109 lab=E7}
C {lab_pin.sym} 580 1100 0 0 {name=l110 lab=pdx}
C {lab_pin.sym} 620 1130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MNK9 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNK0, clamp} 740 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 1070 0 0 {name=l113 lab=E8}
C {lab_pin.sym} 780 1100 0 0 {name=l114 lab=pdx}
C {lab_pin.sym} 820 1130 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 820 1100 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MNL1 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {LOCK driver on VDDA, minimum input} 940 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 1070 0 0 {name=l117 lab=lockb}
C {lab_pin.sym} 980 1100 0 0 {name=l118 lab=LOCKI}
C {lab_pin.sym} 1020 1130 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 1020 1100 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1100 0 0 {name=MPL1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 1140 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 1130 0 0 {name=l121 lab=lockb}
C {lab_pin.sym} 1180 1100 0 0 {name=l122 lab=LOCKI}
C {lab_pin.sym} 1220 1070 0 0 {name=l123 lab=VDDA}
C {lab_pin.sym} 1220 1100 0 0 {name=l124 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MNL2 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives a standard-cell input and its wire} 1340 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 1070 0 0 {name=l125 lab=LOCK}
C {lab_pin.sym} 1380 1100 0 0 {name=l126 lab=lockb}
C {lab_pin.sym} 1420 1130 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1420 1100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1100 0 0 {name=MPL2 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 1540 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1620 1130 0 0 {name=l129 lab=LOCK}
C {lab_pin.sym} 1580 1100 0 0 {name=l130 lab=lockb}
C {lab_pin.sym} 1620 1070 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 1620 1100 0 0 {name=l132 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MNK10 L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {clamp, as for PWM and EDGE} 1740 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1820 1070 0 0 {name=l133 lab=LOCK}
C {lab_pin.sym} 1780 1100 0 0 {name=l134 lab=pdx}
C {lab_pin.sym} 1820 1130 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 1820 1100 0 0 {name=l136 lab=VSS}
