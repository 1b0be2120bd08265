* bugtick edge bench

.param period=81.38n
.param ramp=2n
.param start=2n
.param skew=0
.param chop=0
.param qinit=0
.param coarse_code=40
.param tstop=22n
.csparam period={period}
.csparam half={vdd/2}
.csparam tend={tstop}
.csparam vdd_now={vdd}
.options num_threads=1 klu
* a 10 ps step limit over the whole run, so the decision is not set by the integration error
.tran 5p {tstop} 0 10p

* supply
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdda 0.5

* clocking tap, rising at start and falling half a period later
vtp tclkp_src 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {start+period/2} {vdd} {start+period/2+ramp} 0)
vtn tclkn_src 0 pwl(0 {vdd} {start} {vdd} {start+ramp} 0 {start+period/2} 0 {start+period/2+ramp} {vdd})
rtp tclkp_src tclkp 1k
rtn tclkn_src tclkn 1k

* sampled tap, rising skew after the clocking tap
vrp rclkp_src 0 pwl(0 0 {start+skew} 0 {start+skew+ramp} {vdd})
vrn rclkn_src 0 pwl(0 {vdd} {start+skew} {vdd} {start+skew+ramp} 0)
rrp rclkp_src rclkp 1k
rrn rclkn_src rclkn 1k

* static code lines at a mid code, fast range
.func bit(x, n) {floor(x/pow(2, n)) - 2*floor(x/pow(2, n+1))}
vc0 c0 0 {vdd*bit(coarse_code, 0)}
vc1 c1 0 {vdd*bit(coarse_code, 1)}
vc2 c2 0 {vdd*bit(coarse_code, 2)}
vc3 c3 0 {vdd*bit(coarse_code, 3)}
vc4 c4 0 {vdd*bit(coarse_code, 4)}
vc5 c5 0 {vdd*bit(coarse_code, 5)}
vc6 c6 0 {vdd*bit(coarse_code, 6)}
vcb0 cb0 0 {vdd - vdd*bit(coarse_code, 0)}
vcb1 cb1 0 {vdd - vdd*bit(coarse_code, 1)}
vcb2 cb2 0 {vdd - vdd*bit(coarse_code, 2)}
vcb3 cb3 0 {vdd - vdd*bit(coarse_code, 3)}
vcb4 cb4 0 {vdd - vdd*bit(coarse_code, 4)}
vcb5 cb5 0 {vdd - vdd*bit(coarse_code, 5)}
vcb6 cb6 0 {vdd - vdd*bit(coarse_code, 6)}
vfhigh fhigh 0 {vdd}
vflow flow 0 0

* delay cells making the two taps' ramps
xdclk tclkp tclkn tapp tapn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6
+ fhigh flow fhigh fhigh flow fhigh fhigh flow fhigh vdda 0 bugtick_delay
xdref rclkp rclkn refp refn c0 c1 c2 c3 c4 c5 c6 cb0 cb1 cb2 cb3 cb4 cb5 cb6
+ fhigh flow fhigh fhigh flow fhigh fhigh flow fhigh vdda 0 bugtick_delay

* ramp loads as in the array: next cell, tap buffer, wire
xnextclk tapp tapn vdda 0 bugtick_term
xnextref refp refn vdda 0 bugtick_term
xbufclk tapp tapn ph phb vdda 0 bugtick_tapbuf
xbufref refp refn smp smpb vdda 0 bugtick_tapbuf
cwiretapp tapp 0 35f
cwiretapn tapn 0 35f
cwirerefp refp 0 35f
cwirerefn refn 0 35f

* phase loads as on ph8 and ph0: a multiplexer leg and its route, two dummy inverter loads on
* the clocking phase, and the complement for U4 on the sampled phase
cph ph 0 3f
cphb phb 0 3f
csmp smp 0 3f
csmpb smpb 0 3f
xloada ph vdda 0 bugtick_smpload
xloadb ph vdda 0 bugtick_smpload
xloadsmp smp vdda 0 bugtick_smpload

* unit's detector, enabled as in U8
xchop ph smp vdda sinp sinn s sb vdda 0 bugtick_chopper
xsamp ph vdda sinp sinn s sb edge vdda 0 bugtick_strongarm

* EDGE load: route, controller input and power-down clamp
cedge edge 0 5f
xclamp edge 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* defined start: the chop state and the output latch
.ic v(xchop.x)={vdd*(1-chop)} v(xchop.m)={vdd*chop} v(xsamp.q)={vdd*qinit} v(xsamp.qb)={vdd*(1-qinit)}

.save v(tapp) v(tapn) v(refp) v(refn) v(ph) v(smp) v(edge) v(s)

.control
set num_threads=1

* bracket half-width and halvings: 128 ps / 2^6 = 2 ps. The compensated offset lies within
* about 40 ps of zero over mismatch, and a saturated bracket widens by four.
let width = 64e-12
let steps = 6
let widest = 8e-9

let missing = 0
let undecided = 0
let metastable = 0
let saturated = 0
let misplaced = 0
let offset0 = 0
let offset1 = 0
let flip0 = 0
let flip1 = 0
let high_edge = -1
let state = 0
let base = 0
let low = 0
let high = 0
let dt_low = 0
let dt_high = 0
let ran_low = 0
let ran_high = 0
let skew_now = 0
let step = 0
let late = 0
let half_width = 0
let tdec_near_ps = -1
let tclk_ns = -1
let mismatches = 0
let decisions = 0

while state <= 1
  alterparam chop = $&state
  alterparam qinit = 0

  * bracket ends first, widened until they disagree
  let half_width = width
  let bracketed = 0
  let base = 0
  while bracketed eq 0
    let ends = 0
    let low_late = -1
    let high_late = -1
    while ends <= 1
      if ends eq 0
        let skew_now = base - half_width
      else
        let skew_now = base + half_width
      end
      alterparam skew = $&skew_now
      reset
      run
      let tclk = -1
      let tref = -1
      let eread = -1
      meas tran tclk when v(ph)=$&half rise=1 > /dev/null
      meas tran tref when v(smp)=$&half rise=1 > /dev/null
      let tread = tend - 0.2n
      meas tran eread find v(edge) at=$&tread > /dev/null
      let missing = missing + (tclk lt 0) + (tref lt 0) + (eread lt -0.5)
      let undecided = undecided + (abs(eread - half) lt half/2)
      let s_read = -1
      meas tran s_read find v(s) at=$&tclk > /dev/null
      let misplaced = misplaced + ((s_read gt half) ne state)
      * the sampled phase high at the clock reads late
      let dt = tref - tclk
      if ends eq 0
        let base_offset = dt - skew_now
        let low_late = eread gt half
        let dt_low = dt
      else
        let high_late = eread gt half
        let dt_high = dt
      end
      destroy all
      let ends = ends + 1
    end
    * an earlier sampled phase reads late, a later one early
    if low_late eq 1
      if high_late eq 0
        let bracketed = 1
      end
    end
    if bracketed eq 0
      let saturated = saturated + 1
      echo "state $&state: bracket +-$&half_width saturated (late $&low_late $&high_late), widening"
      let half_width = half_width*4
      if half_width gt widest
        let missing = missing + 1
        let bracketed = 1
      end
    end
  end
  let low = base - half_width
  let high = base + half_width

  * halve the bracket, unless no bracket held the flip
  let step = 0
  if half_width gt widest
    let step = steps
  end
  while step < steps
    let skew_now = (low + high)/2
    alterparam skew = $&skew_now
    reset
    run
    let tclk = -1
    let tref = -1
    let eread = -1
    meas tran tclk when v(ph)=$&half rise=1 > /dev/null
    meas tran tref when v(smp)=$&half rise=1 > /dev/null
    let tread = tend - 0.2n
    meas tran eread find v(edge) at=$&tread > /dev/null
    let missing = missing + (tclk lt 0) + (tref lt 0) + (eread lt -0.5)
    let dt = tref - tclk
    * a read still unresolved at the end of the run is metastable, so the flip is at this skew
    if abs(eread - half) lt half/2
      let metastable = metastable + 1
      echo "state $&state: read at skew $&skew_now unresolved at the end of the run, flip taken there"
      let low = skew_now
      let high = skew_now
      let dt_low = dt
      let dt_high = dt
      let step = steps
    else
      if eread gt half
        let low = skew_now
        let dt_low = dt
      else
        let high = skew_now
        let dt_high = dt
      end
      let step = step + 1
    end
    let tclk_ns = tclk*1e9
    destroy all
  end

  * offset at the phases' 50 % crossings, midway between the last late and early reads
  if state eq 0
    let offset0 = (dt_low + dt_high)/2
    let flip0 = (low + high)/2
  else
    let offset1 = (dt_low + dt_high)/2
    let flip1 = (low + high)/2
  end
  echo "state $&state: flip between skews $&low and $&high, offset $&offset0 $&offset1"
  let state = state + 1
end

* EDGE held across the phase's falling edge: a quarter and three quarters of a period
* after a decision 100 ps either side of the flip, in both chop states, the output
* latch started opposite to the decision. These runs take a 50 ps step limit, which
* is fine enough 100 ps from the flip and cuts their time by four.
alterparam tstop = 75n
let probe = 0
let hold_missing = 0
while probe <= 3
  let pstate = probe - 2*floor(probe/2)
  let plate = floor(probe/2) eq 0
  alterparam chop = $&pstate
  if pstate eq 0
    let skew_now = flip0
  else
    let skew_now = flip1
  end
  if plate
    let skew_now = skew_now - 100p
    alterparam qinit = 0
  else
    let skew_now = skew_now + 100p
    alterparam qinit = 1
  end
  alterparam skew = $&skew_now
  reset
  tran 5p 75n 0 50p
  let tclk = -1
  let ea = -1
  let eb = -1
  let tout = -1
  meas tran tclk when v(ph)=$&half rise=1 > /dev/null
  let ta = tclk + period/4
  let tb = tclk + 3*period/4
  meas tran ea find v(edge) at=$&ta > /dev/null
  meas tran eb find v(edge) at=$&tb > /dev/null
  if plate
    meas tran tout when v(edge)=$&half rise=1 > /dev/null
  else
    meas tran tout when v(edge)=$&half fall=1 > /dev/null
  end
  let hold_missing = hold_missing + (tclk lt 0) + (ea lt -0.5) + (eb lt -0.5)
  let decisions = decisions + 1
  let mismatches = mismatches + ((ea gt half) ne (eb gt half)) + ((ea gt half) ne plate)
  if probe eq 0
    let tdec_near_ps = (tout - tclk)*1e12
    let missing = missing + (tout lt 0)
  end
  echo "hold probe $&probe: state $&pstate, late $&plate, EDGE $&ea then $&eb, decided $&tout"
  destroy all
  let probe = probe + 1
end

let offset_state0_ps = offset0*1e12
let offset_state1_ps = offset1*1e12
let offset_unchopped_ps = offset0*1e12
let offset_chopped_ps = (offset0 + offset1)/2*1e12
echo "measures missing $&missing and $&hold_missing, undecided bracket ends $&undecided, metastable reads $&metastable, brackets widened $&saturated, chop states misplaced $&misplaced"
echo "sense: EDGE high when the sampled phase rose before the clock"
if missing eq 0
  echo "decision_time_ps = $&tdec_near_ps"
end
echo "offset_state0_ps = $&offset_state0_ps"
echo "offset_state1_ps = $&offset_state1_ps"

* print the offsets only when every run measured and decided
if missing + undecided + misplaced eq 0
  echo "offset_unchopped_ps = $&offset_unchopped_ps"
  echo "offset_chopped_ps = $&offset_chopped_ps"
end
* the hold count stands on the hold runs' own measures
if hold_missing eq 0
  echo "edge_read_mismatch = $&mismatches"
end
.endc
.end
