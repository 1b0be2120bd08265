* bugtick powerup bench

.param period=81.38n
.param tpd=100n
.param lean=0
.options num_threads=1
.tran 50p 1.5u 0 250p

* supply through a package resistance, power-down released at tpd
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+200p} 0)
rpd pd_src pd 1k
xheader pd locki pwm lock e0 e1 e2 e3 e4 e5 e6 e7 e8 vdd vdda 0 bugtick_header

* Clock the flip-flop from an input stage on VDDA, so that its clocks ramp with the supply
* as the line's phases do. The set core sees ph0 and the reset core a copy of it.
vclk clk_src 0 pulse(0 {vdd} {period/4} 200p 200p {period/2-200p} {period})
rclk clk_src clk 200
xin clk ph0 phb vdda 0 bugtick_inbuf

* Logic outputs held as the controller holds them until LOCK at 1 us: CLR high, SET_Q
* and RST_Q low. CLR reaches the flip-flop through its code driver on VDDA, and U4's
* enable follows it, as both are the complement of LOCK.
vlock locki_src 0 pwl(0 0 1u 0 {1u+150p} {vdd})
rlock locki_src locki 1k
vclr clr_src 0 pwl(0 {vdd} 1u {vdd} {1u+150p} 0)
rclr clr_src clr 1k
xcodedrv 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clr clr
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lf0 lf1 lf2 lf3 lf4 lf5 lr lrb
+ lv1 lv2 lv3 lv4 lv5 lv6 lv7 lv8 lclr lenable4 vdda 0 bugtick_codedrv
xsrff ph0 ph0 0 0 lclr pwm vdda 0 bugtick_srff
cpwm pwm 0 50f

* Lean the latch towards one state with 5 fF on the node that should power up low
cleanq xsrff.q 0 {lean > 0.5 ? 5f : 1a}
cleanqb xsrff.qb 0 {lean > 0.5 ? 1a : 5f}

.save v(pwm) v(vdda) v(lock)

.control
set num_threads=1

* one run for each way the latch leans; results kept as variables across plots
set worst = 0
alterparam lean = 0
reset
run
meas tran pwm_high max v(pwm) from=0 to=1u
meas tran vdda_end find v(vdda) at=0.95u
set pwm_qb_lean = "$&pwm_high"
set vdda_lock = "$&vdda_end"

alterparam lean = 1
reset
run
meas tran pwm_high max v(pwm) from=0 to=1u
set pwm_q_lean = "$&pwm_high"

* worst of the two
let first = $pwm_qb_lean
let second = $pwm_q_lean
let worst = first
if second > first
  let worst = second
end
echo pwm_max_qb_lean_v = $pwm_qb_lean
echo pwm_max_q_lean_v = $pwm_q_lean
echo pwm_max_v = $&worst
echo vdda_at_lock_v = $vdda_lock
.endc
.end
