* Comparator stand-in whose decision time and supply current follow the input common mode
* Written for the tests of the benches with the 50 kOhm source. While clk is high, the
* output of the higher input rises d0 + k*(vc - vref) after the clock edge, where vc is
* the common mode of inp and inn. The block draws g*(vc - vbase) from vdd at all times.
* Each input has cin to vss and ck from an inverted copy of the clock, so that the
* rising clock edge kicks both inputs down by vdd*ck/(ck + cin).
* The parameters d0, k, vref, g, vbase, cin and ck are set by the test.
.subckt dtc inp inn clk outp outn vdd vss
* time since the clock edge in seconds, as a voltage, while clk is high
vramp ramp vss pulse(0 {0.5/fclk} {0.5/fclk} {0.5/fclk} 1p 1p {1/fclk})
bdelay delay vss v = d0 + k*((v(inp) + v(inn))/2 - vref)
boutp outp vss v = (v(ramp,vss) > v(delay,vss)) && (v(inp) > v(inn)) ? v(vdd,vss) : 0
boutn outn vss v = (v(ramp,vss) > v(delay,vss)) && (v(inn) > v(inp)) ? v(vdd,vss) : 0
bdraw vdd vss i = g*((v(inp) + v(inn))/2 - vbase)
bclkb clkb vss v = v(clk,vss) > 0.5*v(vdd,vss) ? 0 : v(vdd,vss)
cinp inp vss {cin}
cinn inn vss {cin}
ckp clkb inp {ck}
ckn clkb inn {ck}
.ends
