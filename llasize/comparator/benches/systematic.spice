Offset without mismatch at three input common modes
* supplies and corner parameters
vvdd vdd 0 {vdd}
vvss vss 0 0
.param tclk={1/fclk}

* search span and fine ramp, in volts of differential input
.param span=30m
.param bisections=10
.param fine_step=0.02m
.param fine_levels=11

* solver settings, held against a tighter run at ff_hot with vcm = VDD
.options reltol=1e-5 klu
.param max_step=500p

* input common mode, set by the control block to the corner's vcm, VDD/2 and VDD in turn
.param vicm={vcm}

* differential staircase: level v0 in cycle 0, then one step of dv per cycle,
* each change in the first tenth of the cycle while the clock is low
.param v0=0
.param dv=0
.param ts={0.1*tclk}
.param te={0.15*tclk}
vinp inp 0 pwl(0 {vicm+v0/2}
+ {1*tclk+ts} {vicm+v0/2} {1*tclk+te} {vicm+(v0+1*dv)/2} {2*tclk+ts} {vicm+(v0+1*dv)/2} {2*tclk+te} {vicm+(v0+2*dv)/2}
+ {3*tclk+ts} {vicm+(v0+2*dv)/2} {3*tclk+te} {vicm+(v0+3*dv)/2} {4*tclk+ts} {vicm+(v0+3*dv)/2} {4*tclk+te} {vicm+(v0+4*dv)/2}
+ {5*tclk+ts} {vicm+(v0+4*dv)/2} {5*tclk+te} {vicm+(v0+5*dv)/2} {6*tclk+ts} {vicm+(v0+5*dv)/2} {6*tclk+te} {vicm+(v0+6*dv)/2}
+ {7*tclk+ts} {vicm+(v0+6*dv)/2} {7*tclk+te} {vicm+(v0+7*dv)/2} {8*tclk+ts} {vicm+(v0+7*dv)/2} {8*tclk+te} {vicm+(v0+8*dv)/2}
+ {9*tclk+ts} {vicm+(v0+8*dv)/2} {9*tclk+te} {vicm+(v0+9*dv)/2} {10*tclk+ts} {vicm+(v0+9*dv)/2} {10*tclk+te} {vicm+(v0+10*dv)/2})
vinn inn 0 pwl(0 {vicm-v0/2}
+ {1*tclk+ts} {vicm-v0/2} {1*tclk+te} {vicm-(v0+1*dv)/2} {2*tclk+ts} {vicm-(v0+1*dv)/2} {2*tclk+te} {vicm-(v0+2*dv)/2}
+ {3*tclk+ts} {vicm-(v0+2*dv)/2} {3*tclk+te} {vicm-(v0+3*dv)/2} {4*tclk+ts} {vicm-(v0+3*dv)/2} {4*tclk+te} {vicm-(v0+4*dv)/2}
+ {5*tclk+ts} {vicm-(v0+4*dv)/2} {5*tclk+te} {vicm-(v0+5*dv)/2} {6*tclk+ts} {vicm-(v0+5*dv)/2} {6*tclk+te} {vicm-(v0+6*dv)/2}
+ {7*tclk+ts} {vicm-(v0+6*dv)/2} {7*tclk+te} {vicm-(v0+7*dv)/2} {8*tclk+ts} {vicm-(v0+7*dv)/2} {8*tclk+te} {vicm-(v0+8*dv)/2}
+ {9*tclk+ts} {vicm-(v0+8*dv)/2} {9*tclk+te} {vicm-(v0+9*dv)/2} {10*tclk+ts} {vicm-(v0+9*dv)/2} {10*tclk+te} {vicm-(v0+10*dv)/2})

* clock, compare while high. It starts high, so that the operating point is the state at the end
* of an evaluation and every decision follows a whole reset phase, as it does at the clock rate.
vclk clk 0 pulse(0 {vdd} {-0.5*tclk} 20p 20p {0.5*tclk-20p} {tclk})

* SAR logic load
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* settings as node voltages, so that the control block can read them
vvcm vcm_probe 0 {vcm}
vtclk tclk_probe 0 {tclk}
vspan span_probe 0 {span}
vbisect bisections_probe 0 {bisections}
vfstep fine_step_probe 0 {fine_step}
vflevels fine_levels_probe 0 {fine_levels}
vmaxstep max_step_probe 0 {max_step}

.control
* read the settings, and keep every control vector in the const plot across the runs
op
set vdd_now = $&v(vdd)
set vcm_now = $&v(vcm_probe)
set tclk_now = $&v(tclk_probe)
set span_now = $&v(span_probe)
set bisections_now = $&v(bisections_probe)
set fine_step_now = $&v(fine_step_probe)
set fine_levels_now = $&v(fine_levels_probe)
set max_step_now = $&v(max_step_probe)
setplot const
destroy all
let tclk = $tclk_now
let span = $span_now
let bisections = $bisections_now
let fine_step = $fine_step_now
let fine_levels = $fine_levels_now
let max_step = $max_step_now
let failed = 0
let decisions = 0

* A cycle decides by the sign of v(outp) - v(outn) once the difference exceeds a tenth of VDD. Close
* to the flip at ss_cold with vcm = VDD the latch regenerates slowly, and the rising output can still
* be below VDD/2 at the read.
let margin = 0.1*$vdd_now

* common modes in search order, and the flip and bisection centre found at each
let modes = vector(3)
let modes[0] = $vcm_now
let modes[1] = $vdd_now/2
let modes[2] = $vdd_now
let flips_at = vector(3)
let centres = vector(3)

* the staircase source holds eleven levels
if fine_levels > 11
  echo "Error: fine_levels is $&fine_levels, but the staircase source holds eleven levels"
  let failed = 1
end

let m = 0
while m < 3
  if failed > 0
    break
  end
  let vicm = modes[m]
  alterparam vicm = $&vicm

  * decide once at each end of the span and at each bisection point, one cycle a decision
  * The upper end lies 2 % past the span, so that no bisection point falls on exactly zero input.
  * There a symmetric netlist gave no decision at ss_cold.
  let lo = -span
  let hi = 1.02*span
  let trials = bisections + 2
  let k = 0
  while k < trials
    if k = 0
      let vid = lo
    else
      if k = 1
        let vid = hi
      else
        let vid = (lo + hi)/2
      end
    end
    alterparam v0 = $&vid
    alterparam dv = 0
    reset
    let tread = 0.95*tclk
    tran $&max_step $&tclk 0 $&max_step
    meas tran vp find v(outp) at=$&const.tread
    meas tran vn find v(outn) at=$&const.tread
    set vp_now = $&vp
    set vn_now = $&vn
    setplot const
    destroy all
    let vp = $vp_now
    let vn = $vn_now
    let decisions = decisions + 1
    let decided = 0
    if vp - vn > margin
      let decided = 1
    end
    if vn - vp > margin
      let decided = -1
    end
    if decided = 0
      echo "Error: no decision at $&vid V, vcm $&vicm V, outp $&vp V, outn $&vn V"
      let failed = 1
      break
    end
    if k = 0
      if decided > 0
        echo "Error: no flip in the search span at vcm $&vicm V, outp wins at $&vid V"
        let failed = 1
        break
      end
    end
    if k = 1
      if decided < 0
        echo "Error: no flip in the search span at vcm $&vicm V, outn wins at $&vid V"
        let failed = 1
        break
      end
    end
    if k > 1
      if decided > 0
        let hi = vid
      else
        let lo = vid
      end
    end
    let k = k + 1
  end
  if failed > 0
    break
  end
  let centre = (lo + hi)/2
  let centres[m] = centre

  * ramp slowly through the flip, one step a cycle, from one clean reset
  * Offset the levels by half a step, so that none sits on the bisection centre.
  let vstart = centre - fine_step*fine_levels/2
  alterparam v0 = $&vstart
  alterparam dv = $&fine_step
  reset
  let tstop = fine_levels*tclk
  tran $&max_step $&tstop 0 $&max_step

  * read each cycle's decision in the run's own plot
  let ramp_failed = 0
  let flips = 0
  let previous = 0
  let vos = 0
  let j = 0
  while j < const.fine_levels
    let tread = (j + 0.95)*const.tclk
    meas tran vp find v(outp) at=$&tread
    meas tran vn find v(outn) at=$&tread
    let decided = 0
    if vp - vn > const.margin
      let decided = 1
    end
    if vn - vp > const.margin
      let decided = -1
    end
    let level = const.vstart + j*const.fine_step
    if decided = 0
      echo "Error: no decision in the fine ramp at $&level V, vcm $&const.vicm V, outp $&vp V, outn $&vn V"
      let ramp_failed = 1
      break
    end
    if j = 0
      if decided > 0
        echo "Error: outp already wins at the start of the fine ramp, $&level V, vcm $&const.vicm V"
        let ramp_failed = 1
        break
      end
    else
      if decided ne previous
        let flips = flips + 1
        let vos = level - const.fine_step/2
      end
    end
    let previous = decided
    let j = j + 1
  end
  set ramp_failed_now = $&ramp_failed
  set flips_now = $&flips
  set vos_now = $&vos
  set ramp_decisions_now = $&j
  setplot const
  destroy all
  let failed = $ramp_failed_now
  let flips = $flips_now
  let decisions = decisions + $ramp_decisions_now

  * exactly one flip in the fine ramp, from outn to outp
  if failed = 0
    if flips = 0
      echo "Error: no flip in the fine ramp at vcm $&vicm V"
      let failed = 1
    end
    if flips > 1
      echo "Error: $&flips flips in the fine ramp at vcm $&vicm V, the decision is not monotonic"
      let failed = 1
    end
  end
  let flips_at[m] = $vos_now
  let m = m + 1
end

* one line of each figure per common mode, and none unless every common mode passed
if failed = 0
  let m = 0
  while m < 3
    let vicm_v = modes[m]
    let vsys_mv = 1e3*flips_at[m]
    let vsearch_mv = 1e3*centres[m]
    print vicm_v
    print vsys_mv
    print vsearch_mv
    let m = m + 1
  end
  let decisions_count = decisions
  print decisions_count
end
.endc
