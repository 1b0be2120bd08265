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
T {clocked straight by the phase, so no gate adds its delay spread to the sampling instant} 40 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {below the clock device and twice its width, so it adds little to the tail resistance} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MINP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum pair: the inputs are sharp phases, so offset hardly moves the flip, and a small gate keeps the kick on the sampled phase low} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MINN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MINP} 640 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch nfets twice the pair, for a fast regeneration} 340 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MNL} 640 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 450 0 0 {name=MPL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MNL} 340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MNL} 640 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MRL L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {wide, so both outputs are high before the chop state turns the steering over} 940 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MRR L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MRL} 940 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MRSL L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, resets the pair drains so no charge is left from the last decision} 940 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MRSR L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MRSL} 940 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSAN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum switches, they pass only the falling output} 1240 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MSAP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSAN0} 1240 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MSAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSAN0} 1240 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MSAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSAN0} 1240 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MSBN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSAN0} 1540 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MSBP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSAN0} 1540 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MSBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MSAN0} 1540 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=MSBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MSAN0} 1540 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MQP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum NAND, it drives only its twin and the output inverter} 1840 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MQP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MQP1} 1840 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MQN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stacked nfets twice as wide as the pfets for a balanced NAND} 1840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MQN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MQN1} 1840 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MQBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MQP1} 2140 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=MQBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {as MQP1} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MQBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MQN1} 2140 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 450 0 0 {name=MQBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {as MQN1} 2140 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the EDGE route, the controller input and the power-down clamp} 2440 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {half the pfet for equal edges} 2440 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=CK}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 150 0 0 {name=l3 lab=EN}
C {lab_pin.sym} 20 180 0 0 {name=l4 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 320 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=INN}
C {lab_pin.sym} 620 0 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 320 480 0 0 {name=l12 lab=VDDA}
C {lab_pin.sym} 320 450 0 0 {name=l13 lab=VDDA}
C {lab_pin.sym} 620 480 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 620 450 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=CK}
C {lab_pin.sym} 920 30 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} 920 0 0 0 {name=l18 lab=VDDA}
C {lab_pin.sym} 880 150 0 0 {name=l19 lab=CK}
C {lab_pin.sym} 920 180 0 0 {name=l20 lab=VDDA}
C {lab_pin.sym} 920 150 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 880 300 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 920 330 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 920 300 0 0 {name=l24 lab=VDDA}
C {lab_pin.sym} 880 450 0 0 {name=l25 lab=CK}
C {lab_pin.sym} 920 480 0 0 {name=l26 lab=VDDA}
C {lab_pin.sym} 920 450 0 0 {name=l27 lab=VDDA}
C {lab_pin.sym} 1180 0 0 0 {name=l28 lab=SB}
C {lab_pin.sym} 1220 0 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1180 150 0 0 {name=l30 lab=S}
C {lab_pin.sym} 1220 150 0 0 {name=l31 lab=VDDA}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=S}
C {lab_pin.sym} 1220 300 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 1180 450 0 0 {name=l34 lab=SB}
C {lab_pin.sym} 1220 450 0 0 {name=l35 lab=VDDA}
C {lab_pin.sym} 1480 0 0 0 {name=l36 lab=SB}
C {lab_pin.sym} 1520 0 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1480 150 0 0 {name=l38 lab=S}
C {lab_pin.sym} 1520 150 0 0 {name=l39 lab=VDDA}
C {lab_pin.sym} 1480 300 0 0 {name=l40 lab=S}
C {lab_pin.sym} 1520 300 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1480 450 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 1520 450 0 0 {name=l43 lab=VDDA}
C {lab_pin.sym} 1820 30 0 0 {name=l44 lab=VDDA}
C {lab_pin.sym} 1820 0 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1820 180 0 0 {name=l46 lab=VDDA}
C {lab_pin.sym} 1820 150 0 0 {name=l47 lab=VDDA}
C {lab_pin.sym} 1820 300 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 1820 480 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 1820 450 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 2120 30 0 0 {name=l51 lab=VDDA}
C {lab_pin.sym} 2120 0 0 0 {name=l52 lab=VDDA}
C {lab_pin.sym} 2120 180 0 0 {name=l53 lab=VDDA}
C {lab_pin.sym} 2120 150 0 0 {name=l54 lab=VDDA}
C {lab_pin.sym} 2120 300 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2120 480 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 2120 450 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 2420 -30 0 0 {name=l58 lab=EDGE}
C {lab_pin.sym} 2420 30 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 2420 0 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 2420 120 0 0 {name=l61 lab=EDGE}
C {lab_pin.sym} 2420 180 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2420 150 0 0 {name=l63 lab=VSS}
N 20 -30 40 -30 {lab=tail}
N 40 -30 40 760 {lab=tail}
N 20 30 50 30 {lab=enable}
N 50 30 50 580 {lab=enable}
N 20 120 60 120 {lab=enable}
N 60 120 60 580 {lab=enable}
N 320 -30 340 -30 {lab=sumleft}
N 340 -30 340 720 {lab=sumleft}
N 320 30 350 30 {lab=tail}
N 350 30 350 760 {lab=tail}
N 620 -30 640 -30 {lab=sumright}
N 640 -30 640 740 {lab=sumright}
N 620 30 650 30 {lab=tail}
N 650 30 650 760 {lab=tail}
N 320 270 360 270 {lab=outl}
N 360 270 360 600 {lab=outl}
N 280 300 260 300 {lab=outr}
N 260 300 260 620 {lab=outr}
N 320 330 370 330 {lab=sumleft}
N 370 330 370 720 {lab=sumleft}
N 620 270 660 270 {lab=outr}
N 660 270 660 620 {lab=outr}
N 580 300 560 300 {lab=outl}
N 560 300 560 600 {lab=outl}
N 620 330 670 330 {lab=sumright}
N 670 330 670 740 {lab=sumright}
N 320 420 380 420 {lab=outl}
N 380 420 380 600 {lab=outl}
N 280 450 250 450 {lab=outr}
N 250 450 250 620 {lab=outr}
N 620 420 680 420 {lab=outr}
N 680 420 680 620 {lab=outr}
N 580 450 550 450 {lab=outl}
N 550 450 550 600 {lab=outl}
N 920 -30 940 -30 {lab=outl}
N 940 -30 940 600 {lab=outl}
N 920 120 950 120 {lab=outr}
N 950 120 950 620 {lab=outr}
N 920 270 960 270 {lab=sumleft}
N 960 270 960 720 {lab=sumleft}
N 920 420 970 420 {lab=sumright}
N 970 420 970 740 {lab=sumright}
N 1220 -30 1240 -30 {lab=seta}
N 1240 -30 1240 680 {lab=seta}
N 1220 30 1250 30 {lab=outl}
N 1250 30 1250 600 {lab=outl}
N 1220 120 1260 120 {lab=seta}
N 1260 120 1260 680 {lab=seta}
N 1220 180 1270 180 {lab=outl}
N 1270 180 1270 600 {lab=outl}
N 1220 270 1280 270 {lab=seta}
N 1280 270 1280 680 {lab=seta}
N 1220 330 1290 330 {lab=outr}
N 1290 330 1290 620 {lab=outr}
N 1220 420 1300 420 {lab=seta}
N 1300 420 1300 680 {lab=seta}
N 1220 480 1310 480 {lab=outr}
N 1310 480 1310 620 {lab=outr}
N 1520 -30 1540 -30 {lab=setb}
N 1540 -30 1540 700 {lab=setb}
N 1520 30 1550 30 {lab=outr}
N 1550 30 1550 620 {lab=outr}
N 1520 120 1560 120 {lab=setb}
N 1560 120 1560 700 {lab=setb}
N 1520 180 1570 180 {lab=outr}
N 1570 180 1570 620 {lab=outr}
N 1520 270 1580 270 {lab=setb}
N 1580 270 1580 700 {lab=setb}
N 1520 330 1590 330 {lab=outl}
N 1590 330 1590 600 {lab=outl}
N 1520 420 1600 420 {lab=setb}
N 1600 420 1600 700 {lab=setb}
N 1520 480 1610 480 {lab=outl}
N 1610 480 1610 600 {lab=outl}
N 1820 -30 1840 -30 {lab=Q}
N 1840 -30 1840 540 {lab=Q}
N 1780 0 1760 0 {lab=seta}
N 1760 0 1760 680 {lab=seta}
N 1820 120 1850 120 {lab=Q}
N 1850 120 1850 540 {lab=Q}
N 1780 150 1750 150 {lab=QB}
N 1750 150 1750 560 {lab=QB}
N 1820 270 1860 270 {lab=Q}
N 1860 270 1860 540 {lab=Q}
N 1780 300 1740 300 {lab=QB}
N 1740 300 1740 560 {lab=QB}
N 1820 330 1870 330 {lab=qstack}
N 1870 330 1870 660 {lab=qstack}
N 1820 420 1880 420 {lab=qstack}
N 1880 420 1880 660 {lab=qstack}
N 1780 450 1730 450 {lab=seta}
N 1730 450 1730 680 {lab=seta}
N 2120 -30 2140 -30 {lab=QB}
N 2140 -30 2140 560 {lab=QB}
N 2080 0 2060 0 {lab=setb}
N 2060 0 2060 700 {lab=setb}
N 2120 120 2150 120 {lab=QB}
N 2150 120 2150 560 {lab=QB}
N 2080 150 2050 150 {lab=Q}
N 2050 150 2050 540 {lab=Q}
N 2120 270 2160 270 {lab=QB}
N 2160 270 2160 560 {lab=QB}
N 2080 300 2040 300 {lab=Q}
N 2040 300 2040 540 {lab=Q}
N 2120 330 2170 330 {lab=qbstack}
N 2170 330 2170 640 {lab=qbstack}
N 2120 420 2180 420 {lab=qbstack}
N 2180 420 2180 640 {lab=qbstack}
N 2080 450 2030 450 {lab=setb}
N 2030 450 2030 700 {lab=setb}
N 2380 0 2360 0 {lab=QB}
N 2360 0 2360 560 {lab=QB}
N 2380 150 2350 150 {lab=QB}
N 2350 150 2350 560 {lab=QB}
N 40 760 650 760 {lab=tail}
C {lab_wire.sym} 40 760 0 0 {name=l64 sig_type=std_logic lab=tail}
N 50 580 60 580 {lab=enable}
C {lab_wire.sym} 50 580 0 0 {name=l65 sig_type=std_logic lab=enable}
N 340 720 960 720 {lab=sumleft}
C {lab_wire.sym} 340 720 0 0 {name=l66 sig_type=std_logic lab=sumleft}
N 640 740 970 740 {lab=sumright}
C {lab_wire.sym} 640 740 0 0 {name=l67 sig_type=std_logic lab=sumright}
N 360 600 1610 600 {lab=outl}
C {lab_wire.sym} 360 600 0 0 {name=l68 sig_type=std_logic lab=outl}
N 250 620 1570 620 {lab=outr}
C {lab_wire.sym} 260 620 0 0 {name=l69 sig_type=std_logic lab=outr}
N 1240 680 1760 680 {lab=seta}
C {lab_wire.sym} 1240 680 0 0 {name=l70 sig_type=std_logic lab=seta}
N 1540 700 2060 700 {lab=setb}
C {lab_wire.sym} 1540 700 0 0 {name=l71 sig_type=std_logic lab=setb}
N 1840 540 2050 540 {lab=Q}
C {lab_wire.sym} 1840 540 0 0 {name=l72 sig_type=std_logic lab=Q}
N 1740 560 2360 560 {lab=QB}
C {lab_wire.sym} 1750 560 0 0 {name=l73 sig_type=std_logic lab=QB}
N 1870 660 1880 660 {lab=qstack}
C {lab_wire.sym} 1870 660 0 0 {name=l74 sig_type=std_logic lab=qstack}
N 2170 640 2180 640 {lab=qbstack}
C {lab_wire.sym} 2170 640 0 0 {name=l75 sig_type=std_logic lab=qbstack}
T {Generated by cells/gen/strongarm.py: edit the script and rerun make sheets, not this sheet} -600 -120 0 0 0.3 0.3 {}
