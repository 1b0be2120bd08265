* bugtick wake bench

.param slow_rate=0
.param period={slow_rate > 0.5 ? 162.76n : 81.38n}
.param tpd=200n

* The run stops 27 cycles after LOCK rises, about a cycle after the last frame's pulse ends.
* Without LOCK it ends by the .tran stop time, which leaves room for a LOCK up to eight cycles
* after the latest LOCK of the logic bench's sweeps (cycle 64 after PD at either rate).
.param run_cycles=27
.param latest_lock={ceil(tpd/period) + 72}
.csparam period={period}
.csparam run_cycles={run_cycles}
.csparam lock_level={vdd/2}

* KLU for the whole circuit. reltol 1.5e-3 runs about 1.25 times faster than the default, and
* over the first 1.5 us at tt it moved the tap 0 and tap 8 crossings by at most 9 ps after start-up.
.options num_threads=1 klu reltol=1.5e-3
.tran 50p {period/4 + (latest_lock + run_cycles)*period} 0 250p

.include $ROOT/spice/bugtick_unit.spice
.include $ROOT/spice/bugtick_array.spice
.include $ROOT/spice/bugtick.spice
.model bugtick_logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/bugtick_wake_frames.vvp"]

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

* The frames come from the bench's own top around the logic in the one co-simulation, so
* START, MATCH and CODE are tied low
vstart start 0 0
vmatch match 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0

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
+ v(pwm) v(lock) v(pd) v(clk) i(vvdd)
+ v(edge4) v(edge8) v(xdut.c6) v(xdut.c5) v(xdut.c4) v(xdut.c3) v(xdut.c2) v(xdut.c1) v(xdut.c0)
+ v(xdut.t6) v(xdut.t5) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.vdda)

* Run to LOCK, then on to the end of the frames. delete all also drops the save list, which
* the paused run keeps. At the first pause ngspice prints the message left by the operating
* point's gmin stepping ("Too many iterations without convergence") in place of "pause
* requested", and the transient goes on unchanged.
stop when v(lock) > $&lock_level
run
let last = length(time) - 1
if v(lock)[last] > lock_level
  let run_end = time[last] + run_cycles * period
  delete all
  stop when time > $&run_end
  resume
  unlet run_end
end
unlet last

set filetype=binary
write wake.raw
.endc
.end
