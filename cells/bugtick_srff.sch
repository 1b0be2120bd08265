v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=PH0}
C {ipin.sym} -600 40 0 0 {name=p2 lab=MUXOUT}
C {ipin.sym} -600 80 0 0 {name=p3 lab=SETQ}
C {ipin.sym} -600 120 0 0 {name=p4 lab=RSTQ}
C {ipin.sym} -600 140 0 0 {name=p8 lab=CLR}
C {opin.sym} -600 160 0 0 {name=p5 lab=PWM}
C {iopin.sym} -600 200 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNSB L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {driver on VDDA, minimum} -60 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=sqb}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=SETQ}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPSB L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 140 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 230 0 0 {name=l5 lab=sqb}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=SETQ}
C {lab_pin.sym} 220 170 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNS L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {set qualifier, second inverter, minimum} 340 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 170 0 0 {name=l9 lab=sq}
C {lab_pin.sym} 380 200 0 0 {name=l10 lab=sqb}
C {lab_pin.sym} 420 230 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPS L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 540 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 230 0 0 {name=l13 lab=sq}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=sqb}
C {lab_pin.sym} 620 170 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MNRB L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {reset qualifier inverter, minimum} 740 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 170 0 0 {name=l17 lab=rqb}
C {lab_pin.sym} 780 200 0 0 {name=l18 lab=RSTQ}
C {lab_pin.sym} 820 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPRB L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 940 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 230 0 0 {name=l21 lab=rqb}
C {lab_pin.sym} 980 200 0 0 {name=l22 lab=RSTQ}
C {lab_pin.sym} 1020 170 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 1020 200 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNR L=0.15 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNS} 1140 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=rq}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=rqb}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPR L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPS} 1340 245 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 230 0 0 {name=l29 lab=rq}
C {lab_pin.sym} 1380 200 0 0 {name=l30 lab=rqb}
C {lab_pin.sym} 1420 170 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 1420 200 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MNDL L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {copy of a mux leg} -60 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 470 0 0 {name=l33 lab=xs}
C {lab_pin.sym} -20 500 0 0 {name=l34 lab=PH0}
C {lab_pin.sym} 20 530 0 0 {name=l35 lab=lns}
C {lab_pin.sym} 20 500 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MNDSEL L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {select held on} 140 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 470 0 0 {name=l37 lab=lns}
C {lab_pin.sym} 180 500 0 0 {name=l38 lab=VDDA}
C {lab_pin.sym} 220 530 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MPDL L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
T {copy of a mux leg} 340 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 530 0 0 {name=l41 lab=xs}
C {lab_pin.sym} 380 500 0 0 {name=l42 lab=PH0}
C {lab_pin.sym} 420 470 0 0 {name=l43 lab=lps}
C {lab_pin.sym} 420 500 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=MPDSEL L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
T {select held on} 540 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 530 0 0 {name=l45 lab=lps}
C {lab_pin.sym} 580 500 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 620 470 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 620 500 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MNX L=0.15 W=7.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {drain load of the seven idle legs} 740 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 470 0 0 {name=l49 lab=xs}
C {lab_pin.sym} 780 500 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 820 530 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 820 500 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=MPX L=0.15 W=14.0 nf=1 model=pfet_01v8 spiceprefix=X}
T {drain load of the seven idle legs} 940 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 530 0 0 {name=l53 lab=xs}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 1020 470 0 0 {name=l55 lab=VDDA}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNCK L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {copy of the mux output stage} 1140 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 470 0 0 {name=l57 lab=cks}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=xs}
C {lab_pin.sym} 1220 530 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 500 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 500 0 0 {name=MPCK L=0.15 W=2.0 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 1340 545 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 530 0 0 {name=l61 lab=cks}
C {lab_pin.sym} 1380 500 0 0 {name=l62 lab=xs}
C {lab_pin.sym} 1420 470 0 0 {name=l63 lab=VDDA}
C {lab_pin.sym} 1420 500 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNTS L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {tail, fires on the clock edge} -60 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=st}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=cks}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MNIS L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {full-swing input, no offset concern} 140 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=sa}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=sq}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=st}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNJS L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNIS, the other input of the set core} 340 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=sqb}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=st}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MNKS L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {latch pair} 540 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 770 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 580 800 0 0 {name=l78 lab=so}
C {lab_pin.sym} 620 830 0 0 {name=l79 lab=sa}
C {lab_pin.sym} 620 800 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNMS L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNKS, latch pair} 740 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 770 0 0 {name=l81 lab=so}
C {lab_pin.sym} 780 800 0 0 {name=l82 lab=sn}
C {lab_pin.sym} 820 830 0 0 {name=l83 lab=sb}
C {lab_pin.sym} 820 800 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPKS L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {latch pair} 940 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 830 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 980 800 0 0 {name=l86 lab=so}
C {lab_pin.sym} 1020 770 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 1020 800 0 0 {name=l88 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPMS L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPKS, latch pair} 1140 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 830 0 0 {name=l89 lab=so}
C {lab_pin.sym} 1180 800 0 0 {name=l90 lab=sn}
C {lab_pin.sym} 1220 770 0 0 {name=l91 lab=VDDA}
C {lab_pin.sym} 1220 800 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPCS L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge while the clock is low} 1340 845 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 830 0 0 {name=l93 lab=sn}
C {lab_pin.sym} 1380 800 0 0 {name=l94 lab=cks}
C {lab_pin.sym} 1420 770 0 0 {name=l95 lab=VDDA}
C {lab_pin.sym} 1420 800 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPDS L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPCS} -60 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1130 0 0 {name=l97 lab=so}
C {lab_pin.sym} -20 1100 0 0 {name=l98 lab=cks}
C {lab_pin.sym} 20 1070 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 20 1100 0 0 {name=l100 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=MPES L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {precharge of the inner nodes} 140 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 1130 0 0 {name=l101 lab=sa}
C {lab_pin.sym} 180 1100 0 0 {name=l102 lab=cks}
C {lab_pin.sym} 220 1070 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 220 1100 0 0 {name=l104 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1100 0 0 {name=MPFS L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPES} 340 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 1130 0 0 {name=l105 lab=sb}
C {lab_pin.sym} 380 1100 0 0 {name=l106 lab=cks}
C {lab_pin.sym} 420 1070 0 0 {name=l107 lab=VDDA}
C {lab_pin.sym} 420 1100 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MNTR L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {tail of the reset core, as MNTS} 540 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 1070 0 0 {name=l109 lab=rt}
C {lab_pin.sym} 580 1100 0 0 {name=l110 lab=MUXOUT}
C {lab_pin.sym} 620 1130 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 620 1100 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MNIR L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNIS} 740 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 1070 0 0 {name=l113 lab=ra}
C {lab_pin.sym} 780 1100 0 0 {name=l114 lab=rq}
C {lab_pin.sym} 820 1130 0 0 {name=l115 lab=rt}
C {lab_pin.sym} 820 1100 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=MNJR L=0.15 W=1.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNJS} 940 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 1070 0 0 {name=l117 lab=rb}
C {lab_pin.sym} 980 1100 0 0 {name=l118 lab=rqb}
C {lab_pin.sym} 1020 1130 0 0 {name=l119 lab=rt}
C {lab_pin.sym} 1020 1100 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MNKR L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNKS} 1140 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 1070 0 0 {name=l121 lab=rn}
C {lab_pin.sym} 1180 1100 0 0 {name=l122 lab=ro}
C {lab_pin.sym} 1220 1130 0 0 {name=l123 lab=ra}
C {lab_pin.sym} 1220 1100 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=MNMR L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNMS} 1340 1145 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 1070 0 0 {name=l125 lab=ro}
C {lab_pin.sym} 1380 1100 0 0 {name=l126 lab=rn}
C {lab_pin.sym} 1420 1130 0 0 {name=l127 lab=rb}
C {lab_pin.sym} 1420 1100 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MPKR L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPKS} -60 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1430 0 0 {name=l129 lab=rn}
C {lab_pin.sym} -20 1400 0 0 {name=l130 lab=ro}
C {lab_pin.sym} 20 1370 0 0 {name=l131 lab=VDDA}
C {lab_pin.sym} 20 1400 0 0 {name=l132 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=MPMR L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPMS} 140 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 1430 0 0 {name=l133 lab=ro}
C {lab_pin.sym} 180 1400 0 0 {name=l134 lab=rn}
C {lab_pin.sym} 220 1370 0 0 {name=l135 lab=VDDA}
C {lab_pin.sym} 220 1400 0 0 {name=l136 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MPCR L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPCS} 340 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 1430 0 0 {name=l137 lab=rn}
C {lab_pin.sym} 380 1400 0 0 {name=l138 lab=MUXOUT}
C {lab_pin.sym} 420 1370 0 0 {name=l139 lab=VDDA}
C {lab_pin.sym} 420 1400 0 0 {name=l140 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPDR L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPDS} 540 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 1430 0 0 {name=l141 lab=ro}
C {lab_pin.sym} 580 1400 0 0 {name=l142 lab=MUXOUT}
C {lab_pin.sym} 620 1370 0 0 {name=l143 lab=VDDA}
C {lab_pin.sym} 620 1400 0 0 {name=l144 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPER L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPES} 740 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 1430 0 0 {name=l145 lab=ra}
C {lab_pin.sym} 780 1400 0 0 {name=l146 lab=MUXOUT}
C {lab_pin.sym} 820 1370 0 0 {name=l147 lab=VDDA}
C {lab_pin.sym} 820 1400 0 0 {name=l148 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=MPFR L=0.15 W=0.42 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPFS} 940 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 1430 0 0 {name=l149 lab=rb}
C {lab_pin.sym} 980 1400 0 0 {name=l150 lab=MUXOUT}
C {lab_pin.sym} 1020 1370 0 0 {name=l151 lab=VDDA}
C {lab_pin.sym} 1020 1400 0 0 {name=l152 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNQ1 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {series pair} 1140 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 1370 0 0 {name=l153 lab=q}
C {lab_pin.sym} 1180 1400 0 0 {name=l154 lab=sn}
C {lab_pin.sym} 1220 1430 0 0 {name=l155 lab=nq1}
C {lab_pin.sym} 1220 1400 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=MNQ2 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNQ1, series pair of the NAND} 1340 1445 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 1370 0 0 {name=l157 lab=nq1}
C {lab_pin.sym} 1380 1400 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1420 1430 0 0 {name=l159 lab=VSS}
C {lab_pin.sym} 1420 1400 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1700 0 0 {name=MPQ1 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {equal to the series nfet} -60 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1730 0 0 {name=l161 lab=q}
C {lab_pin.sym} -20 1700 0 0 {name=l162 lab=sn}
C {lab_pin.sym} 20 1670 0 0 {name=l163 lab=qp}
C {lab_pin.sym} 20 1700 0 0 {name=l164 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=MPQ2 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPQ1} 140 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 1730 0 0 {name=l165 lab=q}
C {lab_pin.sym} 180 1700 0 0 {name=l166 lab=qb}
C {lab_pin.sym} 220 1670 0 0 {name=l167 lab=qp}
C {lab_pin.sym} 220 1700 0 0 {name=l168 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 1700 0 0 {name=MNQ3 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNQ1, the other NAND of the latch} 340 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 420 1670 0 0 {name=l169 lab=qb}
C {lab_pin.sym} 380 1700 0 0 {name=l170 lab=rn}
C {lab_pin.sym} 420 1730 0 0 {name=l171 lab=nq2}
C {lab_pin.sym} 420 1700 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=MNQ4 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {as MNQ2} 540 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 620 1670 0 0 {name=l173 lab=nq2}
C {lab_pin.sym} 580 1700 0 0 {name=l174 lab=q}
C {lab_pin.sym} 620 1730 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 620 1700 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 1700 0 0 {name=MPQ3 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPQ1} 740 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 820 1730 0 0 {name=l177 lab=qb}
C {lab_pin.sym} 780 1700 0 0 {name=l178 lab=rn}
C {lab_pin.sym} 820 1670 0 0 {name=l179 lab=VDDA}
C {lab_pin.sym} 820 1700 0 0 {name=l180 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1700 0 0 {name=MPQ4 L=0.15 W=0.84 nf=1 model=pfet_01v8 spiceprefix=X}
T {as MPQ2} 940 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 1020 1730 0 0 {name=l181 lab=qb}
C {lab_pin.sym} 980 1700 0 0 {name=l182 lab=q}
C {lab_pin.sym} 1020 1670 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 1020 1700 0 0 {name=l184 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1700 0 0 {name=MNO1 L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {first buffer stage} 1140 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 1220 1670 0 0 {name=l185 lab=pwmb}
C {lab_pin.sym} 1180 1700 0 0 {name=l186 lab=q}
C {lab_pin.sym} 1220 1730 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 1700 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=MPO1 L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 1340 1745 0 0 0.12 0.12 {}
C {lab_pin.sym} 1420 1730 0 0 {name=l189 lab=pwmb}
C {lab_pin.sym} 1380 1700 0 0 {name=l190 lab=q}
C {lab_pin.sym} 1420 1670 0 0 {name=l191 lab=VDDA}
C {lab_pin.sym} 1420 1700 0 0 {name=l192 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNO2 L=0.15 W=2.0 nf=1 model=nfet_01v8 spiceprefix=X}
T {drives about 50 fF to the driver stage} -60 2045 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 1970 0 0 {name=l193 lab=PWM}
C {lab_pin.sym} -20 2000 0 0 {name=l194 lab=pwmb}
C {lab_pin.sym} 20 2030 0 0 {name=l195 lab=VSS}
C {lab_pin.sym} 20 2000 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MPO2 L=0.15 W=4.0 nf=1 model=pfet_01v8 spiceprefix=X}
T {twice the nfet} 140 2045 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 2030 0 0 {name=l197 lab=PWM}
C {lab_pin.sym} 180 2000 0 0 {name=l198 lab=pwmb}
C {lab_pin.sym} 220 1970 0 0 {name=l199 lab=VDDA}
C {lab_pin.sym} 220 2000 0 0 {name=l200 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=MPQC L=0.15 W=1.68 nf=1 model=pfet_01v8 spiceprefix=X}
T {clear: cuts the pull-up of q, twice the parallel pair} -60 2345 0 0 0.12 0.12 {}
C {lab_pin.sym} 20 2330 0 0 {name=l201 lab=qp}
C {lab_pin.sym} -20 2300 0 0 {name=l202 lab=CLR}
C {lab_pin.sym} 20 2270 0 0 {name=l203 lab=VDDA}
C {lab_pin.sym} 20 2300 0 0 {name=l204 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 2300 0 0 {name=MNQC L=0.15 W=0.84 nf=1 model=nfet_01v8 spiceprefix=X}
T {clear: holds q and PWM low until LOCK} 140 2345 0 0 0.12 0.12 {}
C {lab_pin.sym} 220 2270 0 0 {name=l205 lab=q}
C {lab_pin.sym} 180 2300 0 0 {name=l206 lab=CLR}
C {lab_pin.sym} 220 2330 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 220 2300 0 0 {name=l208 lab=VSS}
