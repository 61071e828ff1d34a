Average supply current through the 50 kOhm source
* supplies and corner parameters
vvdd vdd 0 {vdd}
vvss vss 0 0
.param tclk={1/fclk}
.param vlo={vdd/2}
.param vhi={vdd}
.param vstep=10m

* solver settings, chosen by a comparison with a tighter run at ff_hot, the largest current
.options reltol=1e-4
.param max_step=5p

* clock, compare while high
vclk clk 0 pulse(0 {vdd} {0.5*tclk} 20p 20p {0.5*tclk-20p} {tclk})

* three common modes of 22 cycles each: the corner's vcm, the bottom of the range (VDD/2) and
* the top (VDD), each change in the first tenth of the cycle while the clock is low
.param ts={0.1*tclk}
vcmin cm 0 pwl(0 {vcm} {22*tclk} {vcm} {22*tclk+ts} {vlo} {44*tclk} {vlo} {44*tclk+ts} {vhi})

* input of +10 mV and -10 mV in alternate cycles about the common mode
vdp sp cm pulse({vstep/2} {-vstep/2} {0.1*tclk} 20p 20p {tclk-20p} {2*tclk})
vdn sn cm pulse({-vstep/2} {vstep/2} {0.1*tclk} 20p 20p {tclk-20p} {2*tclk})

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
let tstop = 66*v(tclk_probe)
set tclk_now = $&v(tclk_probe)
set tstop_now = $&tstop
set max_step_now = $&v(max_step_probe)
tran $max_step_now $tstop_now 0 $max_step_now
let tclk = $tclk_now

* current from vdd over the last twenty cycles of each common mode, after two settling cycles;
* source currents flow out of the positive node, so the drawn current is the negative
let t0 = 2*tclk
let t1 = 22*tclk
meas tran qvcm integ i(vvdd) from=$&t0 to=$&t1
let t0 = 24*tclk
let t1 = 44*tclk
meas tran qhalf integ i(vvdd) from=$&t0 to=$&t1
let t0 = 46*tclk
let t1 = 66*tclk
meas tran qvdd integ i(vvdd) from=$&t0 to=$&t1
let idd_vcm_ua = -1e6*qvcm/(20*tclk)
let idd_half_ua = -1e6*qhalf/(20*tclk)
let idd_vdd_ua = -1e6*qvdd/(20*tclk)

* the highest of the three
let idd_ua = idd_vcm_ua
if idd_half_ua > idd_ua
  let idd_ua = idd_half_ua
end
if idd_vdd_ua > idd_ua
  let idd_ua = idd_vdd_ua
end
print idd_vcm_ua
print idd_half_ua
print idd_vdd_ua
print idd_ua
.endc
