* bugtick mux register bench

* The slow rate, whose half period is the longest time that the THERM register's output
* stage holds its bit with the clock low
.param period=162.76n
.param tap={period/8}
* lead delay from CLK to ph0, about two taps as in the line
.param lead={2*tap}
.param edge=250p
.param switch={0.23*period}
.options num_threads=1 klu
.tran 20p {7*period} 0 250p

* supply through a package resistance
vvdd vdda_src 0 {vdd}
rvdd vdda_src vdda 0.5

* eight phases a tap apart, high for half a period, with the line's edge time
vph0 ph0 0 pulse(0 {vdd} {lead} {edge} {edge} {period/2-edge} {period})
vph1 ph1 0 pulse(0 {vdd} {lead + tap} {edge} {edge} {period/2-edge} {period})
vph2 ph2 0 pulse(0 {vdd} {lead + 2*tap} {edge} {edge} {period/2-edge} {period})
vph3 ph3 0 pulse(0 {vdd} {lead + 3*tap} {edge} {edge} {period/2-edge} {period})
vph4 ph4 0 pulse(0 {vdd} {lead + 4*tap} {edge} {edge} {period/2-edge} {period})
vph5 ph5 0 pulse(0 {vdd} {lead + 5*tap} {edge} {edge} {period/2-edge} {period})
vph6 ph6 0 pulse(0 {vdd} {lead + 6*tap} {edge} {edge} {period/2-edge} {period})
vph7 ph7 0 pulse(0 {vdd} {lead + 7*tap} {edge} {edge} {period/2-edge} {period})

* THERM at 0.23 of cycles 1 to 5 (cycle n starts at n*period): 7 from the start, then 0, 0,
* 7, 7, 0, so every bit falls and rises with all the others and holds each state a cycle
vt therm_src 0 pwl(0 {vdd} {period + switch} {vdd} {period + switch + 150p} 0
+ {3*period + switch} 0 {3*period + switch + 150p} {vdd}
+ {5*period + switch} {vdd} {5*period + switch + 150p} 0)
rt0 therm_src t0 1k
rt1 therm_src t1 1k
rt2 therm_src t2 1k
rt3 therm_src t3 1k
rt4 therm_src t4 1k
rt5 therm_src t5 1k
rt6 therm_src t6 1k

xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 t0 t1 t2 t3 t4 t5 t6 muxout vdda 0 bugtick_mux
* load of the mux output: the reset core of the flip-flop
xsrff ph0 muxout 0 0 0 pwm vdda 0 bugtick_srff

.csparam period={period}
.csparam tap={tap}
.csparam lead={lead}
.save v(vdda) v(xmux.qd0) v(xmux.qd1) v(xmux.qd2) v(xmux.qd3) v(xmux.qd4) v(xmux.qd5) v(xmux.qd6)

.control
set num_threads=1
run
* distance of each register output from its nearer rail, over each cycle from 3 ns after the
* capture at ph4 to just before the next, in cycles 1 to 5
let worst = 0
let k = 0
while k < 7
  set bit = $&k
  let q = v(xmux.qd$bit)
  let r = v(vdda) - q
  let near = (q + r - abs(q - r))/2
  let n = 1
  while n < 6
    let from = lead + 4*tap + n*period + 3n
    let to = from + period - 4n
    meas tran hold max near from=$&from to=$&to
    if hold > worst
      let worst = hold
    end
    let n = n + 1
  end
  let k = k + 1
end
echo register_hold_max_v = $&worst
.endc
.end
