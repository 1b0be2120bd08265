* bugtick taps bench

.param period=81.38n
* the coarse code that the controller locks to at tt, fast rate (wake bench)
.param coarse_code=49 fine_code=32
.param switch={0.23*period}
* The last read, code 4 in cycle 9, comes about 0.7 periods after its CLK edge at tt (the lead
* delay is about two taps) and about 1.0 period at ss, where the fixed code's taps are 1.4
* times as long.
.options num_threads=1 klu
.tran 20p {period/4 + 10.2*period} 0 250p

.include $ROOT/spice/bugtick_unit.spice
.include $ROOT/spice/bugtick_array.spice

* supply through the header, powered up
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vpd pd 0 0
xheader pd lock_logic pwm_clamp lock_pin e0 e1 e2 e3 e4 e5 e6 e7 e8 vdd vdda 0 bugtick_header
vlock lock_logic 0 0

* counter clock through a driver impedance; cycle n starts at period/4 + n*period
vclk clk_src 0 pulse(0 {vdd} {period/4} 200p 200p {period/2-200p} {period})
rclk clk_src clk 200
vstat stat 0 0
vref ref 0 0

* fixed code from logic-level sources through the code drivers
.func bit(x, n) {floor(x/pow(2, n)) - 2*floor(x/pow(2, n+1))}
vc0 c0 0 {vdd*bit(coarse_code, 0)}
vc1 c1 0 {vdd*bit(coarse_code, 1)}
vc2 c2 0 {vdd*bit(coarse_code, 2)}
vc3 c3 0 {vdd*bit(coarse_code, 3)}
vc4 c4 0 {vdd*bit(coarse_code, 4)}
vc5 c5 0 {vdd*bit(coarse_code, 5)}
vc6 c6 0 {vdd*bit(coarse_code, 6)}
vf0 f0 0 {vdd*bit(fine_code, 0)}
vf1 f1 0 {vdd*bit(fine_code, 1)}
vf2 f2 0 {vdd*bit(fine_code, 2)}
vf3 f3 0 {vdd*bit(fine_code, 3)}
vf4 f4 0 {vdd*bit(fine_code, 4)}
vf5 f5 0 {vdd*bit(fine_code, 5)}
vv1 v1 0 0
vv2 v2 0 0
vv3 v3 0 0
vv4 v4 0 0
vv5 v5 0 0
vv6 v6 0 0
vv7 v7 0 0
vv8 v8 0 0
vslow slow 0 0
* locked: CLR low, and U4's sampler stopped by its enable, which follows CLR
vclr clr 0 0
xcodedrv c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 slow v1 v2 v3 v4 v5 v6 v7 v8 clr clr
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lf0 lf1 lf2 lf3 lf4 lf5 lr lrb
+ lv1 lv2 lv3 lv4 lv5 lv6 lv7 lv8 lclr lenable4 vdda 0 bugtick_codedrv

xarray clk ref stat lenable4 lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lf0 lf1 lf2 lf3 lf4 lf5
+ lv1 lv2 lv3 lv4 lv5 lv6 lv7 lv8 lr lrb
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 e0 e1 e2 e3 e4 e5 e6 e7 e8 vdda 0 bugtick_array
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 t0 t1 t2 t3 t4 t5 t6 muxout vdda 0 bugtick_mux
* load of the mux output: the reset core of the flip-flop
xsrff ph0 muxout 0 0 0 pwm vdda 0 bugtick_srff

* THERM as the sequencer's back-to-back frames drive it: a new code at 0.23 of a cycle, which
* the mux captures at that cycle's ph4. A code of 0 to 3 is read in the cycle after its
* capture, before the next one; a code of 5 to 7 in its capture cycle, after ph4, from a code
* whose phase is low at ph4, so that the mux output does not rise ahead of the edge; code 4
* is read at ph4 a cycle after its capture, with THERM held. THERM is 3 from the start and
* steps 2, 1, 0, 5, 6, 7, 4 in cycles 2 to 8 (cycle n starts at period/4 + n*period). Reads:
* code 3 in cycle 2, 2 in 3, 1 in 4, 0 in 5, 5 in 5, 6 in 6, 7 in 7 and 4 in 9: ten cycles
* from rest, where the old schedule of two cycles a code after five from rest took twenty-one.
vt0 t0_src 0 pwl(0 {vdd} {period/4 + 4*period + switch} {vdd} {period/4 + 4*period + switch + 150p} 0 {period/4 + 5*period + switch} 0 {period/4 + 5*period + switch + 150p} {vdd})
rt0 t0_src t0 1k
vt1 t1_src 0 pwl(0 {vdd} {period/4 + 3*period + switch} {vdd} {period/4 + 3*period + switch + 150p} 0 {period/4 + 5*period + switch} 0 {period/4 + 5*period + switch + 150p} {vdd})
rt1 t1_src t1 1k
vt2 t2_src 0 pwl(0 {vdd} {period/4 + 2*period + switch} {vdd} {period/4 + 2*period + switch + 150p} 0 {period/4 + 5*period + switch} 0 {period/4 + 5*period + switch + 150p} {vdd})
rt2 t2_src t2 1k
vt3 t3_src 0 pwl(0 0 {period/4 + 5*period + switch} 0 {period/4 + 5*period + switch + 150p} {vdd})
rt3 t3_src t3 1k
vt4 t4_src 0 pwl(0 0 {period/4 + 5*period + switch} 0 {period/4 + 5*period + switch + 150p} {vdd} {period/4 + 8*period + switch} {vdd} {period/4 + 8*period + switch + 150p} 0)
rt4 t4_src t4 1k
vt5 t5_src 0 pwl(0 0 {period/4 + 6*period + switch} 0 {period/4 + 6*period + switch + 150p} {vdd} {period/4 + 8*period + switch} {vdd} {period/4 + 8*period + switch + 150p} 0)
rt5 t5_src t5 1k
vt6 t6_src 0 pwl(0 0 {period/4 + 7*period + switch} 0 {period/4 + 7*period + switch + 150p} {vdd} {period/4 + 8*period + switch} {vdd} {period/4 + 8*period + switch + 150p} 0)
rt6 t6_src t6 1k

* Each read is timed from ph0 of its own cycle, from half a tap before the phase that it
* selects, with the tap taken from the fixed code's total delay D8 (ph0 to ph8, cycle 2).
* Interval j (1 to 7) is the difference of the reads of codes j and j-1. Interval 8 runs from
* the read of code 7 to the next cycle's read of code 0 with the fixed code's lock error
* taken out, as the loop would: D8 plus the read of code 0 less the read of code 7.
.csparam period={period}
.csparam half={vdd/2}
.save v(muxout) v(ph0) v(ph8)

.control
set num_threads=1
run
let cycles = vector(8)
let cycles[0] = 5
let cycles[1] = 4
let cycles[2] = 3
let cycles[3] = 2
let cycles[4] = 9
let cycles[5] = 5
let cycles[6] = 6
let cycles[7] = 7
let from = period/4 + 2*period
meas tran ph0ref when v(ph0)=$&half rise=1 td=$&from
let from = ph0ref + period/2
meas tran ph8ref when v(ph8)=$&half rise=1 td=$&from
let d8 = ph8ref - ph0ref
let tapx = d8/8
let reads = vector(8)
let j = 0
while j < 8
  let from = period/4 + cycles[j]*period
  meas tran ph0at when v(ph0)=$&half rise=1 td=$&from
  let from = ph0at + (j - 0.5)*tapx
  meas tran edge when v(muxout)=$&half rise=1 td=$&from
  let reads[j] = edge - ph0at
  let j = j + 1
end
let tap = period/8
let interval1_pct = (reads[1] - reads[0])/tap*100
let interval2_pct = (reads[2] - reads[1])/tap*100
let interval3_pct = (reads[3] - reads[2])/tap*100
let interval4_pct = (reads[4] - reads[3])/tap*100
let interval5_pct = (reads[5] - reads[4])/tap*100
let interval6_pct = (reads[6] - reads[5])/tap*100
let interval7_pct = (reads[7] - reads[6])/tap*100
let interval8_pct = (d8 + reads[0] - reads[7])/tap*100
let fixed_code_lock_error_pct = (d8 - period)/period*100
echo interval1_pct = $&interval1_pct
echo interval2_pct = $&interval2_pct
echo interval3_pct = $&interval3_pct
echo interval4_pct = $&interval4_pct
echo interval5_pct = $&interval5_pct
echo interval6_pct = $&interval6_pct
echo interval7_pct = $&interval7_pct
echo interval8_pct = $&interval8_pct
echo fixed_code_lock_error_pct = $&fixed_code_lock_error_pct
.endc
.end
