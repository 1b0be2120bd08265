bugtick range bench

.options num_threads=1
.param slow=0 coarse=0 fine=32 width=40.69n
.func bit(x, n) {floor(x/pow(2, n)) - 2*floor(x/pow(2, n+1))}

* supplies, with a sensor on the cell under test
vdda vdda 0 {vdd}
vsense vdda vdut 0

* send one clock pulse through the source resistance, so each edge travels alone
vclk clksrc 0 pulse(0 {vdd} 2n 0.2n 0.2n {width-0.2n} 1)
rclk clksrc clk 2k

* input stage, driving cell, cell under test, next cell, terminator
xin clk d0p d0n vdda 0 bugtick_inbuf
xdrv d0p d0n t0p t0n lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6
+ lf0 lf1 lf2 lf3 lf4 lf5 lv2 lr lrb vdda 0 bugtick_delay
xdut t0p t0n t1p t1n lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6
+ lf0 lf1 lf2 lf3 lf4 lf5 lv1 lr lrb vdut 0 bugtick_delay
xnext t1p t1n t2p t2n lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6
+ lf0 lf1 lf2 lf3 lf4 lf5 lv3 lr lrb vdda 0 bugtick_delay
xterm t2p t2n vdda 0 bugtick_term

* tap buffers with their phase loads
xtb0 t0p t0n ph0 phb0 vdda 0 bugtick_tapbuf
xtb1 t1p t1n ph1 phb1 vdda 0 bugtick_tapbuf
xtb2 t2p t2n ph2 phb2 vdda 0 bugtick_tapbuf
* estimate: mux leg, clock gate and flop leg on each phase
cph0 ph0 0 10f
cphb0 phb0 0 10f
cph1 ph1 0 10f
cphb1 phb1 0 10f
cph2 ph2 0 10f
cphb2 phb2 0 10f

* estimate: three detector input pairs, 5 fF a node each
cdet0p t0p 0 15f
cdet0n t0n 0 15f
cdet1p t1p 0 15f
cdet1n t1n 0 15f
cdet2p t2p 0 15f
cdet2n t2n 0 15f

* estimate: tap wire
cw0p t0p 0 35f
cw0n t0n 0 35f
cw1p t1p 0 35f
cw1n t1n 0 35f
cw2p t2p 0 35f
cw2n t2n 0 35f

* code drivers from static logic levels, F = 8 fine at vernier count 0
xcode c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 sl v1 v2 v3 v4 v5 v6 v7 v8 clr clr
+ lc0 lc1 lc2 lc3 lc4 lc5 lc6 lcb0 lcb1 lcb2 lcb3 lcb4 lcb5 lcb6 lf0 lf1 lf2 lf3 lf4 lf5
+ lr lrb lv1 lv2 lv3 lv4 lv5 lv6 lv7 lv8 lclr lenable4 vdda 0 bugtick_codedrv
vc0 c0 0 {vdd*bit(coarse, 0)}
vc1 c1 0 {vdd*bit(coarse, 1)}
vc2 c2 0 {vdd*bit(coarse, 2)}
vc3 c3 0 {vdd*bit(coarse, 3)}
vc4 c4 0 {vdd*bit(coarse, 4)}
vc5 c5 0 {vdd*bit(coarse, 5)}
vc6 c6 0 {vdd*bit(coarse, 6)}
vf0 f0 0 {vdd*bit(fine, 0)}
vf1 f1 0 {vdd*bit(fine, 1)}
vf2 f2 0 {vdd*bit(fine, 2)}
vf3 f3 0 {vdd*bit(fine, 3)}
vf4 f4 0 {vdd*bit(fine, 4)}
vf5 f5 0 {vdd*bit(fine, 5)}
vsl sl 0 {vdd*slow}
vv1 v1 0 0
vv2 v2 0 0
vv3 v3 0 0
vv4 v4 0 0
vv5 v5 0 0
vv6 v6 0 0
vv7 v7 0 0
vv8 v8 0 0
* CLR low, and the U4 enable that follows it drives nothing here
vclr clr 0 0

.save v(t0p) v(t0n) v(t1p) v(t1n) v(vdut) i(vsense)

.control
set num_threads=1
option num_threads=1

* run each rate: coarse ends at fine mid-scale, then fine ends and mid-scale at the lock code
let delay = vector(10)
let lock = vector(2)
let power = 0
let s = 0
while s < 2
  let period = 81.38e-9*(1+s)
  let eighth = period/8
  let k = 0
  while k < 5
    if k = 0
      let c = 0
      let f = 32
    end
    if k = 1
      let c = 127
      let f = 32
    end
    if k > 1
      let c = lock[s]
      let f = 0
      if k = 3
        let f = 32
      end
      if k = 4
        let f = 63
      end
    end

    * give the extreme codes room for each edge to settle alone
    let w = period/2
    if k < 2
      let w = 100e-9+60e-9*s
    end
    let tstop = 2e-9 + 2*w
    alterparam slow = $&s
    alterparam coarse = $&c
    alterparam fine = $&f
    alterparam width = $&w
    reset
    tran 0.2n $&tstop

    * time both edges at the differential crossings
    let din = v(t0p)-v(t0n)
    let dout = v(t1p)-v(t1n)
    meas tran infirst when din=0 cross=1
    meas tran outfirst when dout=0 cross=1
    meas tran insecond when din=0 cross=2
    meas tran outsecond when dout=0 cross=2
    let delay[5*s+k] = ((outfirst-infirst)+(outsecond-insecond))/2

    * take the cell's supply over one period at the lock code
    if s = 0
      if k = 3
        let pdut = i(vsense)*v(vdut)
        let pend = period+1.5e-9
        meas tran pcell avg pdut from=1.5n to=$&pend
        let power = pcell
      end
    end

    * place the lock code from the coarse ends
    if k = 1
      let code = 127*(eighth-delay[5*s])/(delay[5*s+1]-delay[5*s])
      let lock[s] = floor(code+0.5)
      if lock[s] < 0
        let lock[s] = 0
      end
      if lock[s] > 127
        let lock[s] = 127
      end
    end
    let k = k+1
  end
  let s = s+1
end

* figures at the fast rate
let tf = 81.38e-9
let spanf = delay[1]-delay[0]
let lsbf = spanf/127
let downf = (delay[3]-delay[2])/32
let upf = (delay[4]-delay[3])/31
let unitf = (delay[4]-delay[2])/63
let rf = lsbf/unitf
let margin_low_fast_pct = (tf/8-delay[0])/spanf*100
let margin_high_fast_pct = (delay[1]-tf/8)/spanf*100
let track_down_fast_pct = (256-8*rf)*downf/tf*100
let track_up_fast_pct = (256-8*rf)*upf/tf*100
let intercept_fast_codes = delay[0]/lsbf
let code_lock_fast = 127*(tf/8-delay[0])/spanf
let coarse_lsb_ps = lsbf*1e12
let fine_unit_ps = unitf*1e12
let ratio_r = rf

* figures at the slow rate
let ts = 162.76e-9
let spans = delay[6]-delay[5]
let lsbs = spans/127
let downs = (delay[8]-delay[7])/32
let ups = (delay[9]-delay[8])/31
let units = (delay[9]-delay[7])/63
let rs = lsbs/units
let margin_low_slow_pct = (ts/8-delay[5])/spans*100
let margin_high_slow_pct = (delay[6]-ts/8)/spans*100
let track_down_slow_pct = (256-8*rs)*downs/ts*100
let track_up_slow_pct = (256-8*rs)*ups/ts*100
let intercept_slow_codes = delay[5]/lsbs
let code_lock_slow = 127*(ts/8-delay[5])/spans
let coarse_lsb_slow_ps = lsbs*1e12
let fine_unit_slow_ps = units*1e12
let ratio_r_slow = rs

let cell_power_uw = power*1e6
let delay_low_fast_ns = delay[0]*1e9
let delay_high_fast_ns = delay[1]*1e9
let delay_low_slow_ns = delay[5]*1e9
let delay_high_slow_ns = delay[6]*1e9

echo margin_low_fast_pct = $&margin_low_fast_pct
echo margin_high_fast_pct = $&margin_high_fast_pct
echo margin_low_slow_pct = $&margin_low_slow_pct
echo margin_high_slow_pct = $&margin_high_slow_pct
echo track_down_fast_pct = $&track_down_fast_pct
echo track_up_fast_pct = $&track_up_fast_pct
echo track_down_slow_pct = $&track_down_slow_pct
echo track_up_slow_pct = $&track_up_slow_pct
echo intercept_fast_codes = $&intercept_fast_codes
echo intercept_slow_codes = $&intercept_slow_codes
echo coarse_lsb_ps = $&coarse_lsb_ps
echo fine_unit_ps = $&fine_unit_ps
echo ratio_r = $&ratio_r
echo code_lock_fast = $&code_lock_fast
echo code_lock_slow = $&code_lock_slow
echo cell_power_uw = $&cell_power_uw
echo coarse_lsb_slow_ps = $&coarse_lsb_slow_ps
echo fine_unit_slow_ps = $&fine_unit_slow_ps
echo ratio_r_slow = $&ratio_r_slow
echo delay_low_fast_ns = $&delay_low_fast_ns
echo delay_high_fast_ns = $&delay_high_fast_ns
echo delay_low_slow_ns = $&delay_low_slow_ns
echo delay_high_slow_ns = $&delay_high_slow_ns
.endc

.end
