* bugtick edge bench

.param period=81.38n
.param ramp=2n
.param start=2n
.param skew0=0 skew1=0
.param coarse_code=40
.csparam period={period}
.csparam half={vdd/2}
.options num_threads=1
* a longer step lets the comparator decide inside one step
.tran 20p {start + 1.75*period + 25n} 0 100p

* supply
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdda 0.5

* TAP clock, cycle k rising at start + k*period; written as the REF clock so that equal edges share one breakpoint
vtp tclkp_src 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+period/2} {vdd} {start+period/2+ramp} 0
+ {start+period} 0 {start+period+ramp} {vdd} {start+1.5*period} {vdd} {start+1.5*period+ramp} 0)
vtn tclkn_src 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {start+period/2} 0 {start+period/2+ramp} {vdd}
+ {start+period} {vdd} {start+period+ramp} 0 {start+1.5*period} 0 {start+1.5*period+ramp} {vdd})
rtp tclkp_src tclkp 1k
rtn tclkn_src tclkn 1k

* REF clock, rising skew0 after the TAP clock in cycle 0 and skew1 after it in cycle 1
vrp rclkp_src 0 pwl(0 0 {start+skew0} 0 {start+skew0+ramp} {vdd} {start+period/2} {vdd} {start+period/2+ramp} 0
+ {start+period+skew1} 0 {start+period+skew1+ramp} {vdd} {start+1.5*period} {vdd} {start+1.5*period+ramp} 0)
vrn rclkn_src 0 pwl(0 {vdd} {start+skew0} {vdd} {start+skew0+ramp} 0 {start+period/2} 0 {start+period/2+ramp} {vdd}
+ {start+period+skew1} {vdd} {start+period+skew1+ramp} 0 {start+1.5*period} 0 {start+1.5*period+ramp} {vdd})
rrp rclkp_src rclkp 1k
rrn rclkn_src rclkn 1k

* static code lines at a mid code, fast range
vc0 c0 0 {vdd*(floor(coarse_code/1) - 2*floor(coarse_code/2))}
vc1 c1 0 {vdd*(floor(coarse_code/2) - 2*floor(coarse_code/4))}
vc2 c2 0 {vdd*(floor(coarse_code/4) - 2*floor(coarse_code/8))}
vc3 c3 0 {vdd*(floor(coarse_code/8) - 2*floor(coarse_code/16))}
vc4 c4 0 {vdd*(floor(coarse_code/16) - 2*floor(coarse_code/32))}
vc5 c5 0 {vdd*(floor(coarse_code/32) - 2*floor(coarse_code/64))}
vc6 c6 0 {vdd*(floor(coarse_code/64) - 2*floor(coarse_code/128))}
vcb0 cb0 0 {vdd - vdd*(floor(coarse_code/1) - 2*floor(coarse_code/2))}
vcb1 cb1 0 {vdd - vdd*(floor(coarse_code/2) - 2*floor(coarse_code/4))}
vcb2 cb2 0 {vdd - vdd*(floor(coarse_code/4) - 2*floor(coarse_code/8))}
vcb3 cb3 0 {vdd - vdd*(floor(coarse_code/8) - 2*floor(coarse_code/16))}
vcb4 cb4 0 {vdd - vdd*(floor(coarse_code/16) - 2*floor(coarse_code/32))}
vcb5 cb5 0 {vdd - vdd*(floor(coarse_code/32) - 2*floor(coarse_code/64))}
vcb6 cb6 0 {vdd - vdd*(floor(coarse_code/64) - 2*floor(coarse_code/128))}
vfhigh fhigh 0 {vdd}
vflow flow 0 0

* delay cells making the TAP and REF ramps
xdtap tclkp tclkn tapp tapn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6
+ fhigh flow fhigh fhigh flow fhigh fhigh flow fhigh vdda 0 bugtick_delay
xdref rclkp rclkn refp refn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6
+ fhigh flow fhigh fhigh flow fhigh fhigh flow fhigh vdda 0 bugtick_delay

* every ramp node loaded as in the array: next cell, tap buffer, three detector pairs, wire
xnexttap tapp tapn vdda 0 bugtick_term
xnextref refp refn vdda 0 bugtick_term
xbuftap tapp tapn ph phb vdda 0 bugtick_tapbuf
xbufref refp refn phref phbref vdda 0 bugtick_tapbuf
xdummytapa tapp tapn vdda 0 bugtick_refload
xdummytapb tapp tapn vdda 0 bugtick_refload
xdummyrefa refp refn vdda 0 bugtick_refload
xdummyrefb refp refn vdda 0 bugtick_refload
cwiretapp tapp 0 35f
cwiretapn tapn 0 35f
cwirerefp refp 0 35f
cwirerefn refn 0 35f

* phase loads: multiplexer leg
cph ph 0 3f
cphb phb 0 3f
cphref phref 0 3f
cphbref phbref 0 3f

* detector under test, always enabled as in U4 and U8
xchop tapp tapn refp refn ph vdda dec inap inan inbp inbn ck edge vdda 0 bugtick_chopper
xcomp ck inap inan inbp inbn dec decb vdda 0 bugtick_strongarm

* EDGE load: controller input and power-down clamp
cedge edge 0 2f
xclamp edge 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* defined start: chop state 0, copy and decision opposite to their first values
.ic v(xchop.tm)=0 v(xchop.tmb)={vdd} v(xchop.tsl)={vdd} v(xchop.s)=0 v(xchop.sb)={vdd}
.ic v(xchop.cm)=0 v(xchop.cmb)={vdd} v(xchop.csl)=0 v(xchop.c)={vdd} v(xchop.cb)=0
.ic v(dec)=0 v(decb)={vdd}

.save v(tapp) v(tapn) v(refp) v(refn) v(ph) v(ck) v(edge) v(xchop.s)

.control
set num_threads=1

* search settings: half-width of each bracket and number of halvings
let width = 512e-12
let steps = 8

let step = 0
let skew_state0 = 0
let skew_state1 = 0
let low0 = 0
let high0 = 0
let low1 = 0
let high1 = 0
let offset0 = 0
let offset1 = 0
let decisions = 0
let mismatches = 0
let misplaced = 0
let missing = 0
let first_low0 = 0
let first_high0 = 0
let first_low1 = 0
let first_high1 = 0

while step <= steps
  * cycle 0 runs in chop state 0 and cycle 1 in state 1
  alterparam skew0 = $&skew_state0
  alterparam skew1 = $&skew_state1
  reset
  run

  * mark every measure missing until it succeeds
  let ttap0 = -1
  let ttap1 = -1
  let tref0 = -1
  let tref1 = -1
  let tph0 = -1
  let tph1 = -1
  let edge0a = -1
  let edge0b = -1
  let edge1a = -1
  let edge1b = -1
  let state0 = -1
  let state1 = -1
  let tck0 = -1
  let tck1 = -1

  * crossing times of both ramps and the decision instants
  let dtap = v(tapp) - v(tapn)
  let dref = v(refp) - v(refn)
  meas tran ttap0 when dtap=0 rise=1 > /dev/null
  meas tran ttap1 when dtap=0 rise=2 > /dev/null
  meas tran tref0 when dref=0 rise=1 > /dev/null
  meas tran tref1 when dref=0 rise=2 > /dev/null
  meas tran tph0 when v(ph)=$&half rise=1 > /dev/null
  meas tran tph1 when v(ph)=$&half rise=2 > /dev/null
  meas tran tck0 when v(ck)=$&half rise=1 > /dev/null
  meas tran tck1 when v(ck)=$&half rise=2 > /dev/null

  * ramp difference and slope where the comparator starts to decide
  let before0 = tck0 - 10p
  let before1 = tck1 - 10p
  let after0 = tck0 + 10p
  let after1 = tck1 + 10p
  let diff = dtap - dref
  meas tran diff0 find diff at=$&tck0 > /dev/null
  meas tran diff1 find diff at=$&tck1 > /dev/null
  meas tran ramp_before0 find dtap at=$&before0 > /dev/null
  meas tran ramp_after0 find dtap at=$&after0 > /dev/null
  meas tran ramp_before1 find dtap at=$&before1 > /dev/null
  meas tran ramp_after1 find dtap at=$&after1 > /dev/null

  * EDGE a quarter and three quarters of a period after each decision
  let at0 = tph0 + period/4
  let bt0 = tph0 + 3*period/4
  let at1 = tph1 + period/4
  let bt1 = tph1 + 3*period/4
  meas tran edge0a find v(edge) at=$&at0 > /dev/null
  meas tran edge0b find v(edge) at=$&bt0 > /dev/null
  meas tran edge1a find v(edge) at=$&at1 > /dev/null
  meas tran edge1b find v(edge) at=$&bt1 > /dev/null
  meas tran state0 find v(xchop.s) at=$&tph0 > /dev/null
  meas tran state1 find v(xchop.s) at=$&tph1 > /dev/null

  let missing = missing + (ttap0 lt 0) + (ttap1 lt 0) + (tref0 lt 0) + (tref1 lt 0) + (tph0 lt 0) + (tph1 lt 0)
  let missing = missing + (edge0a lt -0.5) + (edge0b lt -0.5) + (edge1a lt -0.5) + (edge1b lt -0.5)
  let missing = missing + (state0 lt -0.5) + (state1 lt -0.5) + (tck0 lt 0) + (tck1 lt 0)
  let tap_late0 = edge0a gt half
  let tap_late1 = edge1a gt half
  let decisions = decisions + 2
  let mismatches = mismatches + ((edge0b gt half) ne tap_late0) + ((edge1b gt half) ne tap_late1)
  let misplaced = misplaced + (state0 gt half) + (state1 lt half)

  * tap lag behind REF at the decision instant, from the ramp difference over the slope
  * Taken there, and not at the crossings, so that the slope mismatch of the two delay cells stays out of the detector's figure.
  let lag0 = -diff0/((ramp_after0 - ramp_before0)/20p)
  let lag1 = -diff1/((ramp_after1 - ramp_before1)/20p)
  let crossing0 = ttap0 - tref0
  let crossing1 = ttap1 - tref1

  * the same lag at zero skew
  let base0 = lag0 + skew_state0
  let base1 = lag1 + skew_state1

  * first run centres each bracket on equal crossings, later runs halve it
  if step eq 0
    let low0 = base0 - width
    let high0 = base0 + width
    let low1 = base1 - width
    let high1 = base1 + width
    let first_low0 = low0
    let first_high0 = high0
    let first_low1 = low1
    let first_high1 = high1
  else
    if tap_late0
      let low0 = skew_state0
    else
      let high0 = skew_state0
    end
    if tap_late1
      let low1 = skew_state1
    else
      let high1 = skew_state1
    end
  end
  let offset0 = base0 - (low0 + high0)/2
  let offset1 = base1 - (low1 + high1)/2
  let skew_state0 = (low0 + high0)/2
  let skew_state1 = (low1 + high1)/2
  echo "step $&step: state 0 late $&tap_late0 offset $&offset0, state 1 late $&tap_late1 offset $&offset1, crossings apart $&crossing0 $&crossing1"

  destroy all
  let step = step + 1
end

* a bracket still on its first edge means the flip lies outside it
let saturated = (low0 eq first_low0) + (high0 eq first_high0) + (low1 eq first_low1) + (high1 eq first_high1)
let offset_unchopped_ps = offset0*1e12
let offset_chopped_ps = (offset0 + offset1)/2*1e12
echo "decisions read $&decisions, measures missing $&missing, chop states misplaced $&misplaced, brackets saturated $&saturated"

* print only what every run measured
if missing eq 0
  if misplaced + saturated eq 0
    echo "offset_unchopped_ps = $&offset_unchopped_ps"
    echo "offset_chopped_ps = $&offset_chopped_ps"
  end
  echo "edge_read_mismatch = $&mismatches"
end
.endc
.end
