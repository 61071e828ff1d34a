Kickback on a 50 kOhm source
* supplies and corner parameters
vvdd vdd 0 {vdd}
vvss vss 0 0
.param tclk={1/fclk}
.param vod=1m

* solver settings, chosen by a comparison with a tighter run at the corner with the largest kick
.options reltol=1e-5 klu
.param max_step=5p

* clock, compare while high
vclk clk 0 pulse(0 {vdd} {0.5*tclk} 20p 20p {0.5*tclk-20p} {tclk})

* differential input of +vod in cycles 0 and 1, -vod in cycles 2 and 3, +vod in cycle 4,
* each change in the first tenth of the cycle while the clock is low
.param ts={0.1*tclk}
vsp sp 0 pwl(0 {vcm+vod/2} {2*tclk} {vcm+vod/2} {2*tclk+ts} {vcm-vod/2} {4*tclk} {vcm-vod/2} {4*tclk+ts} {vcm+vod/2})
vsn sn 0 pwl(0 {vcm-vod/2} {2*tclk} {vcm-vod/2} {2*tclk+ts} {vcm+vod/2} {4*tclk} {vcm+vod/2} {4*tclk+ts} {vcm-vod/2})

* inp from the ladder's output resistance R, two arms of two units in parallel as the R-2R
* network presents it, and inn through the matching resistor, one unit
@LADDER_SOURCE@

* SAR logic load
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* settings as node voltages, so that the control block can read them
vtclk tclk_probe 0 {tclk}
vmaxstep max_step_probe 0 {max_step}

.control
* read the settings before the transient, which makes its own plot
op
let tstop = 5*v(tclk_probe)
set tclk_now = $&v(tclk_probe)
set tstop_now = $&tstop
set max_step_now = $&v(max_step_probe)
tran $max_step_now $tstop_now 0 $max_step_now
let tclk = $tclk_now
let vdiff = v(inp) - v(inn)

* largest change of the differential input from its value at the edge, over each evaluation after the first
let vkick = 0
let k = 1
while k < 5
  let tedge = (k + 0.5)*tclk
  let tend = (k + 1)*tclk
  meas tran vedge find vdiff at=$&tedge
  meas tran vhigh max vdiff from=$&tedge to=$&tend
  meas tran vlow min vdiff from=$&tedge to=$&tend
  let up = vhigh - vedge
  let down = vedge - vlow
  if up > vkick
    let vkick = up
  end
  if down > vkick
    let vkick = down
  end
  let k = k + 1
end
let vkick_mv = 1e3*vkick
print vkick_mv
.endc
