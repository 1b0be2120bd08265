* bugtick wake bench

.param slow_rate=0
.param period={slow_rate > 0.5 ? 162.76n : 81.38n}
.param tpd=200n
.param first_frame={ceil(tpd/period) + 72}
* KLU for the whole circuit. reltol 1.5e-3 runs about 1.25 times faster than the default, and
* over the first 1.5 us at tt it moved the tap 0 and tap 8 crossings by at most 9 ps after start-up.
.options num_threads=1 klu reltol=1.5e-3
.tran 50p {period/4 + (first_frame + 2*12 + 3)*period} 0 250p

.include $ROOT/spice/bugtick_unit.spice
.include $ROOT/spice/bugtick_array.spice
.include $ROOT/spice/bugtick.spice
.model bugtick_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bugtick_logic.vvp"]

* supply through a package resistance
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5

* counter clock, power-down and the range pin through driver impedances
vclk clk_src 0 pulse(0 {vdd} {period/4} 200p 200p {period/2-200p} {period})
rclk clk_src clk 200
vpd pd_src 0 pwl(0 {vdd} {tpd} {vdd} {tpd+200p} 0)
rpd pd_src pd 1k
vslow slow_src 0 {slow_rate*vdd}
rslow slow_src slow 1k
vstat stat 0 0
vref ref 0 0

* Frames from the outside PWM logic, launched on rising CLK edges: the eight codes, the
* wrap 7 to 0, and the pairs 4 to 0 and 0 to 7, in back-to-back two-cycle frames. They start
* at a fixed cycle, eight cycles after the latest LOCK of the logic bench's sweeps (cycle 64
* at either rate), because ngspice can run only one Icarus co-simulation, which the
* controller takes.
vstart start_src 0 pwl(0 0
+ {period/4 + (first_frame + 0)*period + 300p} 0
+ {period/4 + (first_frame + 0)*period + 500p} {vdd}
+ {period/4 + (first_frame + 1)*period + 300p} {vdd}
+ {period/4 + (first_frame + 1)*period + 500p} 0
+ {period/4 + (first_frame + 2)*period + 300p} 0
+ {period/4 + (first_frame + 2)*period + 500p} {vdd}
+ {period/4 + (first_frame + 3)*period + 300p} {vdd}
+ {period/4 + (first_frame + 3)*period + 500p} 0
+ {period/4 + (first_frame + 4)*period + 300p} 0
+ {period/4 + (first_frame + 4)*period + 500p} {vdd}
+ {period/4 + (first_frame + 5)*period + 300p} {vdd}
+ {period/4 + (first_frame + 5)*period + 500p} 0
+ {period/4 + (first_frame + 6)*period + 300p} 0
+ {period/4 + (first_frame + 6)*period + 500p} {vdd}
+ {period/4 + (first_frame + 7)*period + 300p} {vdd}
+ {period/4 + (first_frame + 7)*period + 500p} 0
+ {period/4 + (first_frame + 8)*period + 300p} 0
+ {period/4 + (first_frame + 8)*period + 500p} {vdd}
+ {period/4 + (first_frame + 9)*period + 300p} {vdd}
+ {period/4 + (first_frame + 9)*period + 500p} 0
+ {period/4 + (first_frame + 10)*period + 300p} 0
+ {period/4 + (first_frame + 10)*period + 500p} {vdd}
+ {period/4 + (first_frame + 11)*period + 300p} {vdd}
+ {period/4 + (first_frame + 11)*period + 500p} 0
+ {period/4 + (first_frame + 12)*period + 300p} 0
+ {period/4 + (first_frame + 12)*period + 500p} {vdd}
+ {period/4 + (first_frame + 13)*period + 300p} {vdd}
+ {period/4 + (first_frame + 13)*period + 500p} 0
+ {period/4 + (first_frame + 14)*period + 300p} 0
+ {period/4 + (first_frame + 14)*period + 500p} {vdd}
+ {period/4 + (first_frame + 15)*period + 300p} {vdd}
+ {period/4 + (first_frame + 15)*period + 500p} 0
+ {period/4 + (first_frame + 16)*period + 300p} 0
+ {period/4 + (first_frame + 16)*period + 500p} {vdd}
+ {period/4 + (first_frame + 17)*period + 300p} {vdd}
+ {period/4 + (first_frame + 17)*period + 500p} 0
+ {period/4 + (first_frame + 18)*period + 300p} 0
+ {period/4 + (first_frame + 18)*period + 500p} {vdd}
+ {period/4 + (first_frame + 19)*period + 300p} {vdd}
+ {period/4 + (first_frame + 19)*period + 500p} 0
+ {period/4 + (first_frame + 20)*period + 300p} 0
+ {period/4 + (first_frame + 20)*period + 500p} {vdd}
+ {period/4 + (first_frame + 21)*period + 300p} {vdd}
+ {period/4 + (first_frame + 21)*period + 500p} 0
+ {period/4 + (first_frame + 22)*period + 300p} 0
+ {period/4 + (first_frame + 22)*period + 500p} {vdd}
+ {period/4 + (first_frame + 23)*period + 300p} {vdd}
+ {period/4 + (first_frame + 23)*period + 500p} 0)
rstart start_src start 1k
vmatch match_src 0 pwl(0 0
+ {period/4 + (first_frame + 1)*period + 300p} 0
+ {period/4 + (first_frame + 1)*period + 500p} {vdd}
+ {period/4 + (first_frame + 2)*period + 300p} {vdd}
+ {period/4 + (first_frame + 2)*period + 500p} 0
+ {period/4 + (first_frame + 3)*period + 300p} 0
+ {period/4 + (first_frame + 3)*period + 500p} {vdd}
+ {period/4 + (first_frame + 4)*period + 300p} {vdd}
+ {period/4 + (first_frame + 4)*period + 500p} 0
+ {period/4 + (first_frame + 5)*period + 300p} 0
+ {period/4 + (first_frame + 5)*period + 500p} {vdd}
+ {period/4 + (first_frame + 6)*period + 300p} {vdd}
+ {period/4 + (first_frame + 6)*period + 500p} 0
+ {period/4 + (first_frame + 7)*period + 300p} 0
+ {period/4 + (first_frame + 7)*period + 500p} {vdd}
+ {period/4 + (first_frame + 8)*period + 300p} {vdd}
+ {period/4 + (first_frame + 8)*period + 500p} 0
+ {period/4 + (first_frame + 9)*period + 300p} 0
+ {period/4 + (first_frame + 9)*period + 500p} {vdd}
+ {period/4 + (first_frame + 10)*period + 300p} {vdd}
+ {period/4 + (first_frame + 10)*period + 500p} 0
+ {period/4 + (first_frame + 11)*period + 300p} 0
+ {period/4 + (first_frame + 11)*period + 500p} {vdd}
+ {period/4 + (first_frame + 12)*period + 300p} {vdd}
+ {period/4 + (first_frame + 12)*period + 500p} 0
+ {period/4 + (first_frame + 13)*period + 300p} 0
+ {period/4 + (first_frame + 13)*period + 500p} {vdd}
+ {period/4 + (first_frame + 14)*period + 300p} {vdd}
+ {period/4 + (first_frame + 14)*period + 500p} 0
+ {period/4 + (first_frame + 15)*period + 300p} 0
+ {period/4 + (first_frame + 15)*period + 500p} {vdd}
+ {period/4 + (first_frame + 16)*period + 300p} {vdd}
+ {period/4 + (first_frame + 16)*period + 500p} 0
+ {period/4 + (first_frame + 17)*period + 300p} 0
+ {period/4 + (first_frame + 17)*period + 500p} {vdd}
+ {period/4 + (first_frame + 18)*period + 300p} {vdd}
+ {period/4 + (first_frame + 18)*period + 500p} 0
+ {period/4 + (first_frame + 19)*period + 300p} 0
+ {period/4 + (first_frame + 19)*period + 500p} {vdd}
+ {period/4 + (first_frame + 20)*period + 300p} {vdd}
+ {period/4 + (first_frame + 20)*period + 500p} 0
+ {period/4 + (first_frame + 21)*period + 300p} 0
+ {period/4 + (first_frame + 21)*period + 500p} {vdd}
+ {period/4 + (first_frame + 22)*period + 300p} {vdd}
+ {period/4 + (first_frame + 22)*period + 500p} 0
+ {period/4 + (first_frame + 23)*period + 300p} 0
+ {period/4 + (first_frame + 23)*period + 500p} {vdd}
+ {period/4 + (first_frame + 24)*period + 300p} {vdd}
+ {period/4 + (first_frame + 24)*period + 500p} 0)
rmatch match_src match 1k
vcode0 code0_src 0 pwl(0 0
+ {period/4 + (first_frame + 2)*period + 300p} 0
+ {period/4 + (first_frame + 2)*period + 500p} {vdd}
+ {period/4 + (first_frame + 4)*period + 300p} {vdd}
+ {period/4 + (first_frame + 4)*period + 500p} 0
+ {period/4 + (first_frame + 6)*period + 300p} 0
+ {period/4 + (first_frame + 6)*period + 500p} {vdd}
+ {period/4 + (first_frame + 8)*period + 300p} {vdd}
+ {period/4 + (first_frame + 8)*period + 500p} 0
+ {period/4 + (first_frame + 10)*period + 300p} 0
+ {period/4 + (first_frame + 10)*period + 500p} {vdd}
+ {period/4 + (first_frame + 12)*period + 300p} {vdd}
+ {period/4 + (first_frame + 12)*period + 500p} 0
+ {period/4 + (first_frame + 14)*period + 300p} 0
+ {period/4 + (first_frame + 14)*period + 500p} {vdd}
+ {period/4 + (first_frame + 16)*period + 300p} {vdd}
+ {period/4 + (first_frame + 16)*period + 500p} 0
+ {period/4 + (first_frame + 22)*period + 300p} 0
+ {period/4 + (first_frame + 22)*period + 500p} {vdd}
+ {period/4 + (first_frame + 24)*period + 300p} {vdd}
+ {period/4 + (first_frame + 24)*period + 500p} 0)
rcode0 code0_src code0 1k
vcode1 code1_src 0 pwl(0 0
+ {period/4 + (first_frame + 4)*period + 300p} 0
+ {period/4 + (first_frame + 4)*period + 500p} {vdd}
+ {period/4 + (first_frame + 8)*period + 300p} {vdd}
+ {period/4 + (first_frame + 8)*period + 500p} 0
+ {period/4 + (first_frame + 12)*period + 300p} 0
+ {period/4 + (first_frame + 12)*period + 500p} {vdd}
+ {period/4 + (first_frame + 16)*period + 300p} {vdd}
+ {period/4 + (first_frame + 16)*period + 500p} 0
+ {period/4 + (first_frame + 22)*period + 300p} 0
+ {period/4 + (first_frame + 22)*period + 500p} {vdd}
+ {period/4 + (first_frame + 24)*period + 300p} {vdd}
+ {period/4 + (first_frame + 24)*period + 500p} 0)
rcode1 code1_src code1 1k
vcode2 code2_src 0 pwl(0 0
+ {period/4 + (first_frame + 8)*period + 300p} 0
+ {period/4 + (first_frame + 8)*period + 500p} {vdd}
+ {period/4 + (first_frame + 16)*period + 300p} {vdd}
+ {period/4 + (first_frame + 16)*period + 500p} 0
+ {period/4 + (first_frame + 18)*period + 300p} 0
+ {period/4 + (first_frame + 18)*period + 500p} {vdd}
+ {period/4 + (first_frame + 20)*period + 300p} {vdd}
+ {period/4 + (first_frame + 20)*period + 500p} 0
+ {period/4 + (first_frame + 22)*period + 300p} 0
+ {period/4 + (first_frame + 22)*period + 500p} {vdd}
+ {period/4 + (first_frame + 24)*period + 300p} {vdd}
+ {period/4 + (first_frame + 24)*period + 500p} 0)
rcode2 code2_src code2 1k

xdut vdd 0 clk slow pd stat start match code0 code1 code2 ref pwm lock
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 bugtick

* loads: class-D driver input, controller inputs and pins
cpwm pwm 0 50f
clock lock 0 20f
cedge4 edge4 0 5f
cedge8 edge8 0 5f

.control
set num_threads=1
save v(xdut.xarray.tp0) v(xdut.xarray.tn0) v(xdut.xarray.tp8) v(xdut.xarray.tn8) v(xdut.ph0) v(xdut.ph8)
+ v(pwm) v(lock) v(pd) v(start) v(clk) v(code0) v(code1) v(code2) i(vvdd)
+ v(edge4) v(edge8) v(xdut.c6) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
+ v(xdut.vdda)
run
set filetype=binary
write wake.raw
.endc
.end
