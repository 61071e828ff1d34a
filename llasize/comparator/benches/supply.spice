Average supply current at the corner's clock
* supplies and corner parameters
vvdd vdd 0 {vdd}
vvss vss 0 0
.param tclk={1/fclk}
.param vstep=10m

* clock, compare while high
vclk clk 0 pulse(0 {vdd} {0.5*tclk} 20p 20p {0.5*tclk-20p} {tclk})

* input of +10 mV and -10 mV in alternate cycles, changing while the clock is low
vinp inp 0 pulse({vcm+vstep/2} {vcm-vstep/2} {0.1*tclk} 20p 20p {tclk-20p} {2*tclk})
vinn inn 0 pulse({vcm-vstep/2} {vcm+vstep/2} {0.1*tclk} 20p 20p {tclk-20p} {2*tclk})

* SAR logic load
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* clock period as a node voltage, so that the control block can read it
vtclk tclk_probe 0 {tclk}

* two settling cycles, then twenty measured cycles
.tran 5p {22*tclk}

.control
run
let tclk = v(tclk_probe)[0]
let t0 = 2*tclk
let t1 = 22*tclk
meas tran qdd integ i(vvdd) from=$&t0 to=$&t1
meas tran qclk integ i(vclk) from=$&t0 to=$&t1

* source currents flow out of the positive node, so the drawn current is the negative
let idd_ua = -1e6*qdd/(t1 - t0)
let iclk_ua = -1e6*qclk/(t1 - t0)
print idd_ua
print iclk_ua
.endc
