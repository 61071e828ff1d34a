Decision time at 1 mV overdrive
* supplies and corner parameters
vvdd vdd 0 {vdd}
vvss vss 0 0
.param tclk={1/fclk}
.param vlo={vdd/2}
.param vhi={vdd}
.param vod=1m

* clock, compare while high
vclk clk 0 pulse(0 {vdd} {0.5*tclk} 20p 20p {0.5*tclk-20p} {tclk})

* inputs, one setting per clock cycle
* cycle 0 settles at +10 mV, cycles 1 and 2 are the corner's vcm,
* cycles 3 and 4 the bottom of the range (VDD/2), cycles 5 and 6 the top (VDD)
.param ts={0.1*tclk}
vinp inp 0 pwl(0 {vcm+5m}
+ {1*tclk} {vcm+5m} {1*tclk+ts} {vcm+vod/2} {2*tclk} {vcm+vod/2} {2*tclk+ts} {vcm-vod/2}
+ {3*tclk} {vcm-vod/2} {3*tclk+ts} {vlo+vod/2} {4*tclk} {vlo+vod/2} {4*tclk+ts} {vlo-vod/2}
+ {5*tclk} {vlo-vod/2} {5*tclk+ts} {vhi+vod/2} {6*tclk} {vhi+vod/2} {6*tclk+ts} {vhi-vod/2})
vinn inn 0 pwl(0 {vcm-5m}
+ {1*tclk} {vcm-5m} {1*tclk+ts} {vcm-vod/2} {2*tclk} {vcm-vod/2} {2*tclk+ts} {vcm+vod/2}
+ {3*tclk} {vcm+vod/2} {3*tclk+ts} {vlo-vod/2} {4*tclk} {vlo-vod/2} {4*tclk+ts} {vlo+vod/2}
+ {5*tclk} {vlo+vod/2} {5*tclk+ts} {vhi-vod/2} {6*tclk} {vhi-vod/2} {6*tclk+ts} {vhi+vod/2})

* SAR logic load
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* clock period as a node voltage, so that the control block can read it
vtclk tclk_probe 0 {tclk}

* seven clock cycles
.tran 2p {7*tclk}

.control
run
let vh = v(vdd)[0]/2
let tclk = v(tclk_probe)[0]

* decision time of each cycle and the losing output's peak while the clock is high
* (outp is expected on odd cycles, outn on even ones)
let t0 = 1*tclk
let t1 = 1.5*tclk
let t2 = 2*tclk
meas tran td1 trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outp) val=$&vh td=$&t0 rise=1
meas tran vl1 max v(outn) from=$&t1 to=$&t2
let t0 = 2*tclk
let t1 = 2.5*tclk
let t2 = 3*tclk
meas tran td2 trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outn) val=$&vh td=$&t0 rise=1
meas tran vl2 max v(outp) from=$&t1 to=$&t2
let t0 = 3*tclk
let t1 = 3.5*tclk
let t2 = 4*tclk
meas tran td3 trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outp) val=$&vh td=$&t0 rise=1
meas tran vl3 max v(outn) from=$&t1 to=$&t2
let t0 = 4*tclk
let t1 = 4.5*tclk
let t2 = 5*tclk
meas tran td4 trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outn) val=$&vh td=$&t0 rise=1
meas tran vl4 max v(outp) from=$&t1 to=$&t2
let t0 = 5*tclk
let t1 = 5.5*tclk
let t2 = 6*tclk
meas tran td5 trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outp) val=$&vh td=$&t0 rise=1
meas tran vl5 max v(outn) from=$&t1 to=$&t2
let t0 = 6*tclk
let t1 = 6.5*tclk
let t2 = 7*tclk
meas tran td6 trig v(clk) val=$&vh td=$&t0 rise=1 targ v(outn) val=$&vh td=$&t0 rise=1
meas tran vl6 max v(outp) from=$&t1 to=$&t2
let wrong = 0
if vl1 > vh
  let wrong = wrong + 1
end
if vl2 > vh
  let wrong = wrong + 1
end
if vl3 > vh
  let wrong = wrong + 1
end
if vl4 > vh
  let wrong = wrong + 1
end
if vl5 > vh
  let wrong = wrong + 1
end
if vl6 > vh
  let wrong = wrong + 1
end

* a losing output above VDD/2 at any time while the clock is high is a wrong decision
if wrong > 0
  echo "Error: wrong decision in $&wrong cycles, a losing output rose above VDD/2 while the clock was high"
else
  * worst polarity at the corner's vcm, and at the two ends of the input range
  let tdec_ns = td1
  if td2 > tdec_ns
    let tdec_ns = td2
  end
  let tdec_range_ns = td3
  if td4 > tdec_range_ns
    let tdec_range_ns = td4
  end
  if td5 > tdec_range_ns
    let tdec_range_ns = td5
  end
  if td6 > tdec_range_ns
    let tdec_range_ns = td6
  end
  let tdec_ns = 1e9*tdec_ns
  let tdec_range_ns = 1e9*tdec_range_ns
  print tdec_ns
  print tdec_range_ns
end
.endc
