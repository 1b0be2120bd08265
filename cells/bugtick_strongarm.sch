v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=CK}
C {ipin.sym} -600 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -600 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 120 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 160 0 0 {name=p5 lab=S}
C {ipin.sym} -600 200 0 0 {name=p6 lab=SB}
C {opin.sym} -600 240 0 0 {name=p7 lab=EDGE}
C {iopin.sym} -600 280 0 0 {name=p8 lab=VDDA}
C {iopin.sym} -600 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enable}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {clocked straight by the phase, so no gate adds its delay spread to the sampling instant} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=enable}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {below the clock device and twice its width, so it adds little to the tail resistance} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=sumleft}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
T {minimum pair: the inputs are sharp phases, so offset hardly moves the flip, and a small gate keeps the kick on the sampled phase low} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=sumright}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {as MINP} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l17 lab=outl}
C {lab_pin.sym} 280 300 0 0 {name=l18 lab=outr}
C {lab_pin.sym} 320 330 0 0 {name=l19 lab=sumleft}
C {lab_pin.sym} 320 300 0 0 {name=l20 lab=VSS}
T {latch nfets twice the pair, for a fast regeneration} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=outr}
C {lab_pin.sym} 580 300 0 0 {name=l22 lab=outl}
C {lab_pin.sym} 620 330 0 0 {name=l23 lab=sumright}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=VSS}
T {as MNL} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l25 lab=outl}
C {lab_pin.sym} 280 450 0 0 {name=l26 lab=outr}
C {lab_pin.sym} 320 480 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 320 450 0 0 {name=l28 lab=VDDA}
T {as MNL} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l29 lab=outr}
C {lab_pin.sym} 580 450 0 0 {name=l30 lab=outl}
C {lab_pin.sym} 620 480 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 620 450 0 0 {name=l32 lab=VDDA}
T {as MNL} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MRL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=outl}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=VDDA}
T {wide, so both outputs are high before the chop state turns the steering over} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MRR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l37 lab=outr}
C {lab_pin.sym} 880 150 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 920 180 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 920 150 0 0 {name=l40 lab=VDDA}
T {as MRL} 940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRSL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=sumleft}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=CK}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=VDDA}
T {minimum, resets the pair drains so no charge is left from the last decision} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MRSR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l45 lab=sumright}
C {lab_pin.sym} 880 450 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 920 480 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 920 450 0 0 {name=l48 lab=VDDA}
T {as MRSL} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSAN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l49 lab=seta}
C {lab_pin.sym} 1180 0 0 0 {name=l50 lab=SB}
C {lab_pin.sym} 1220 30 0 0 {name=l51 lab=outl}
C {lab_pin.sym} 1220 0 0 0 {name=l52 lab=VSS}
T {minimum switches, they pass only the falling output} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MSAP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l53 lab=seta}
C {lab_pin.sym} 1180 150 0 0 {name=l54 lab=S}
C {lab_pin.sym} 1220 180 0 0 {name=l55 lab=outl}
C {lab_pin.sym} 1220 150 0 0 {name=l56 lab=VDDA}
T {as MSAN0} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=seta}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=S}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=outr}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=VSS}
T {as MSAN0} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MSAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 420 0 0 {name=l61 lab=seta}
C {lab_pin.sym} 1180 450 0 0 {name=l62 lab=SB}
C {lab_pin.sym} 1220 480 0 0 {name=l63 lab=outr}
C {lab_pin.sym} 1220 450 0 0 {name=l64 lab=VDDA}
T {as MSAN0} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSBN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=setb}
C {lab_pin.sym} 1480 0 0 0 {name=l66 lab=SB}
C {lab_pin.sym} 1520 30 0 0 {name=l67 lab=outr}
C {lab_pin.sym} 1520 0 0 0 {name=l68 lab=VSS}
T {as MSAN0} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MSBP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 120 0 0 {name=l69 lab=setb}
C {lab_pin.sym} 1480 150 0 0 {name=l70 lab=S}
C {lab_pin.sym} 1520 180 0 0 {name=l71 lab=outr}
C {lab_pin.sym} 1520 150 0 0 {name=l72 lab=VDDA}
T {as MSAN0} 1540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MSBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l73 lab=setb}
C {lab_pin.sym} 1480 300 0 0 {name=l74 lab=S}
C {lab_pin.sym} 1520 330 0 0 {name=l75 lab=outl}
C {lab_pin.sym} 1520 300 0 0 {name=l76 lab=VSS}
T {as MSAN0} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MSBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 420 0 0 {name=l77 lab=setb}
C {lab_pin.sym} 1480 450 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 1520 480 0 0 {name=l79 lab=outl}
C {lab_pin.sym} 1520 450 0 0 {name=l80 lab=VDDA}
T {as MSAN0} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MQP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l81 lab=Q}
C {lab_pin.sym} 1780 0 0 0 {name=l82 lab=seta}
C {lab_pin.sym} 1820 30 0 0 {name=l83 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l84 lab=VDDA}
T {minimum NAND, it drives only its twin and the output inverter} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MQP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l85 lab=Q}
C {lab_pin.sym} 1780 150 0 0 {name=l86 lab=QB}
C {lab_pin.sym} 1820 180 0 0 {name=l87 lab=VDDA}
C {lab_pin.sym} 1820 150 0 0 {name=l88 lab=VDDA}
T {as MQP1} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MQN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l89 lab=Q}
C {lab_pin.sym} 1780 300 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 1820 330 0 0 {name=l91 lab=qstack}
C {lab_pin.sym} 1820 300 0 0 {name=l92 lab=VSS}
T {stacked nfets twice as wide as the pfets for a balanced NAND} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MQN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 420 0 0 {name=l93 lab=qstack}
C {lab_pin.sym} 1780 450 0 0 {name=l94 lab=seta}
C {lab_pin.sym} 1820 480 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1820 450 0 0 {name=l96 lab=VSS}
T {as MQN1} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MQBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l97 lab=QB}
C {lab_pin.sym} 2080 0 0 0 {name=l98 lab=setb}
C {lab_pin.sym} 2120 30 0 0 {name=l99 lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l100 lab=VDDA}
T {as MQP1} 2140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MQBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 120 0 0 {name=l101 lab=QB}
C {lab_pin.sym} 2080 150 0 0 {name=l102 lab=Q}
C {lab_pin.sym} 2120 180 0 0 {name=l103 lab=VDDA}
C {lab_pin.sym} 2120 150 0 0 {name=l104 lab=VDDA}
T {as MQP1} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MQBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l105 lab=QB}
C {lab_pin.sym} 2080 300 0 0 {name=l106 lab=Q}
C {lab_pin.sym} 2120 330 0 0 {name=l107 lab=qbstack}
C {lab_pin.sym} 2120 300 0 0 {name=l108 lab=VSS}
T {as MQN1} 2140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MQBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 420 0 0 {name=l109 lab=qbstack}
C {lab_pin.sym} 2080 450 0 0 {name=l110 lab=setb}
C {lab_pin.sym} 2120 480 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 2120 450 0 0 {name=l112 lab=VSS}
T {as MQN1} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l113 lab=EDGE}
C {lab_pin.sym} 2380 0 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 2420 30 0 0 {name=l115 lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l116 lab=VDDA}
T {drives the EDGE route, the controller input and the power-down clamp} 2440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l117 lab=EDGE}
C {lab_pin.sym} 2380 150 0 0 {name=l118 lab=QB}
C {lab_pin.sym} 2420 180 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2420 150 0 0 {name=l120 lab=VSS}
T {half the pfet for equal edges} 2440 160 0 0 0.2 0.2 {}
T {Generated by cells/gen/strongarm.py: edit the script and rerun make sheets, not this sheet} -600 -120 0 0 0.3 0.3 {}
