* bugtick top
* The deck that includes this file gives the model card bugtick_logic_model (d_cosim with
* the compiled bugtick_logic) and the parameter vdd.

.subckt bugtick VDD VSS CLK SLOW PD STAT START MATCH CODE0 CODE1 CODE2 REF PWM LOCK
+ EDGE0 EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8

* analog supply, output clamps and the LOCK driver
xheader PD locki PWM LOCK EDGE0 EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 VDD VDDA VSS bugtick_header

* wake reset on VDD, controller and sequencer on VDDA. The Icarus shim carries at most
* 32 bits a port, so U4's enable is a port of its own, listed after the 32 bits of out.
abridge_in [CLK PD SLOW START MATCH CODE2 CODE1 CODE0 EDGE4 EDGE8]
+ [dclk dpd dslow dstart dmatch dcode2 dcode1 dcode0 dedge4 dedge8] bugtick_adc
alogic [dclk dpd dslow dstart dmatch dcode2 dcode1 dcode0 dedge4 dedge8]
+ [dc6 dc5 dc4 dc3 dc2 dc1 dc0 df5 df4 df3 df2 df1 df0 dv8 dv7 dv6 dv5 dv4 dv3 dv2 dv1
+ dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsetq drstq dclr dlock denable4] null bugtick_logic_model
abridge_out [dc6 dc5 dc4 dc3 dc2 dc1 dc0 df5 df4 df3 df2 df1 df0 dv8 dv7 dv6 dv5 dv4 dv3 dv2 dv1
+ dt6 dt5 dt4 dt3 dt2 dt1 dt0 dsetq drstq dclr dlock denable4]
+ [c6 c5 c4 c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 v8 v7 v6 v5 v4 v3 v2 v1
+ t6 t5 t4 t3 t2 t1 t0 setq rstq clr locki enable4] bugtick_dac

* code drivers
xcodedrv c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 SLOW v1 v2 v3 v4 v5 v6 v7 v8 clr enable4
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lf0 lf1 lf2 lf3 lf4 lf5 lr lrb
+ lv1 lv2 lv3 lv4 lv5 lv6 lv7 lv8 lclr lenable4 VDDA VSS bugtick_codedrv

* delay line and detectors
xarray CLK REF STAT lenable4 lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lf0 lf1 lf2 lf3 lf4 lf5
+ lv1 lv2 lv3 lv4 lv5 lv6 lv7 lv8 lr lrb
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 EDGE0 EDGE1 EDGE2 EDGE3 EDGE4 EDGE5 EDGE6 EDGE7 EDGE8 VDDA VSS bugtick_array

* pulse output
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 t0 t1 t2 t3 t4 t5 t6 muxout VDDA VSS bugtick_mux
xsrff ph0 muxout setq rstq lclr PWM VDDA VSS bugtick_srff
.ends bugtick

* Logic interface: thresholds at half the supply; outputs with the edges of a small
* standard-cell driver (about 150 ps into the driver gates).
.model bugtick_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model bugtick_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
