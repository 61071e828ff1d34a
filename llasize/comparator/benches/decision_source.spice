Decision time at 1 mV overdrive through the 50 kOhm source
* supplies and corner parameters
vvdd vdd 0 {vdd}
vvss vss 0 0
.param tclk={1/fclk}
.param vlo={vdd/2}
.param vhi={vdd}
.param vod=1m

* solver settings, chosen by a comparison with a tighter run at ss_cold, the slowest decision
.options reltol=1e-4
.param max_step=2p

* clock, compare while high
vclk clk 0 pulse(0 {vdd} {0.5*tclk} 20p 20p {0.5*tclk-20p} {tclk})

* three common modes of eight cycles each: the corner's vcm, the bottom of the range (VDD/2)
* and the top (VDD). In each, two cycles at +vod let the source settle to the new common mode,
* three cycles hold -vod and three hold +vod. Each change comes in the first tenth of the
* cycle, while the clock is low.
.param ts={0.1*tclk}
vsp sp 0 pwl(0 {vcm+vod/2}
+ {2*tclk} {vcm+vod/2} {2*tclk+ts} {vcm-vod/2} {5*tclk} {vcm-vod/2} {5*tclk+ts} {vcm+vod/2}
+ {8*tclk} {vcm+vod/2} {8*tclk+ts} {vlo+vod/2}
+ {10*tclk} {vlo+vod/2} {10*tclk+ts} {vlo-vod/2} {13*tclk} {vlo-vod/2} {13*tclk+ts} {vlo+vod/2}
+ {16*tclk} {vlo+vod/2} {16*tclk+ts} {vhi+vod/2}
+ {18*tclk} {vhi+vod/2} {18*tclk+ts} {vhi-vod/2} {21*tclk} {vhi-vod/2} {21*tclk+ts} {vhi+vod/2})
vsn sn 0 pwl(0 {vcm-vod/2}
+ {2*tclk} {vcm-vod/2} {2*tclk+ts} {vcm+vod/2} {5*tclk} {vcm+vod/2} {5*tclk+ts} {vcm-vod/2}
+ {8*tclk} {vcm-vod/2} {8*tclk+ts} {vlo-vod/2}
+ {10*tclk} {vlo-vod/2} {10*tclk+ts} {vlo+vod/2} {13*tclk} {vlo+vod/2} {13*tclk+ts} {vlo-vod/2}
+ {16*tclk} {vlo-vod/2} {16*tclk+ts} {vhi-vod/2}
+ {18*tclk} {vhi-vod/2} {18*tclk+ts} {vhi+vod/2} {21*tclk} {vhi+vod/2} {21*tclk+ts} {vhi-vod/2})

* each input through 50 kOhm, one ladder unit of the kit's resistor, as the SAR drives it
@SOURCE_UNITS@

* SAR logic load
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* settings as node voltages, so that the control block can read them
vtclk tclk_probe 0 {tclk}
vmaxstep max_step_probe 0 {max_step}

.control
* read the settings before the transient, which makes its own plot
op
let tstop = 24*v(tclk_probe)
set tclk_now = $&v(tclk_probe)
set tstop_now = $&tstop
set max_step_now = $&v(max_step_probe)
tran $max_step_now $tstop_now 0 $max_step_now
let tclk = $tclk_now
let vh = v(vdd)[0]/2
let vcmin = (v(inp) + v(inn))/2

* decision time of cycles 2 to 7 of each common mode; outn wins in cycles 2 to 4, outp in 5 to 7.
* A losing output above VDD/2 while the clock is high is a wrong decision, and a winning output
* that does not rise within the compare phase is a missing one. kcm is the largest
* fall of the inputs' common mode below its value at the clock edge, while the clock is high.
let tdec0 = 0
let tdec1 = 0
let tdec2 = 0
let wrong = 0
let missing = 0
let kcm = 0
let s = 0
while s < 3
  let tseg = 0
  let j = 2
  while j < 8
    let t0 = (8*s + j)*tclk
    let tedge = t0 + 0.5*tclk
    let t2 = t0 + tclk
    let td = -1
    if j < 5
      meas tran td trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outn) val=$&vh td=$&t0 rise=1
      meas tran vl max v(outp) from=$&tedge to=$&t2
    else
      meas tran td trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outp) val=$&vh td=$&t0 rise=1
      meas tran vl max v(outn) from=$&tedge to=$&t2
    end
    if vl > vh
      let wrong = wrong + 1
    end
    if td < 0
      let missing = missing + 1
    end
    if td > 0.5*tclk
      let missing = missing + 1
    end
    if td > tseg
      let tseg = td
    end
    meas tran vcme find vcmin at=$&tedge
    meas tran vcml min vcmin from=$&tedge to=$&t2
    if vcme - vcml > kcm
      let kcm = vcme - vcml
    end
    let j = j + 1
  end
  if s = 0
    let tdec0 = tseg
  end
  if s = 1
    let tdec1 = tseg
  end
  if s = 2
    let tdec2 = tseg
  end
  let s = s + 1
end

if wrong > 0
  echo "Error: wrong decision in $&wrong cycles, a losing output rose above VDD/2 while the clock was high"
end
if missing > 0
  echo "Error: no decision in $&missing cycles, the winning output did not rise within the compare phase"
end
if wrong + missing = 0
  * worst polarity at each common mode, and the worst of the three
  let tdec_vcm_ns = 1e9*tdec0
  let tdec_half_ns = 1e9*tdec1
  let tdec_vdd_ns = 1e9*tdec2
  let tdec_ns = tdec_vcm_ns
  if tdec_half_ns > tdec_ns
    let tdec_ns = tdec_half_ns
  end
  if tdec_vdd_ns > tdec_ns
    let tdec_ns = tdec_vdd_ns
  end
  let kcm_mv = 1e3*kcm
  print tdec_vcm_ns
  print tdec_half_ns
  print tdec_vdd_ns
  print tdec_ns
  print kcm_mv
end
.endc
