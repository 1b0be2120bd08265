* bugtick leakage bench

.param period=81.38n
.options num_threads=1 klu
.tran 1n 3u 0 10n

.include $ROOT/spice/bugtick_unit.spice
.include $ROOT/spice/bugtick_array.spice
.include $ROOT/spice/bugtick.spice
.model bugtick_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bugtick_logic.vvp"]

* supply through a package resistance; PD high throughout
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
vpd pd_src 0 {vdd}
rpd pd_src pd 1k

* a muted driver keeps the counter clock running
vclk clk_src 0 pulse(0 {vdd} {period/4} 200p 200p {period/2-200p} {period})
rclk clk_src clk 200

* other inputs idle low, as the chip holds them in power-down
vslow slow 0 0
vstat stat 0 0
vstart start 0 0
vmatch match 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vref ref 0 0

xdut vdd 0 clk slow pd stat start match code0 code1 code2 ref pwm lock
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 bugtick
cpwm pwm 0 50f
clock lock 0 20f

* Start the analog supply discharged, as after a long power-down, so that no latch is
* left in an undefined state by a failed operating point.
.ic v(xdut.vdda)=0

.save i(vvdd) v(xdut.vdda) v(pwm) v(lock)
.meas tran vdd_current avg i(vvdd) from=2u to=3u
.meas tran vdda_max max v(xdut.vdda) from=2u to=3u
.meas tran pwm_max max v(pwm) from=2u to=3u
.meas tran lock_max max v(lock) from=2u to=3u
.meas tran pd_current_ua param='-vdd_current*1e6'
.meas tran vdda_pd_mv param='vdda_max*1e3'
.meas tran pwm_pd_mv param='pwm_max*1e3'
.meas tran lock_pd_mv param='lock_max*1e3'
.end
