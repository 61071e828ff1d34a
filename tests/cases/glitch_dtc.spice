* Comparator stand-in whose losing output glitches after every clock edge
* Written for the decision bench tests. While clk is high the winning output is
* at vdd, and the losing output rises to glitch*vdd for 0.3 ns from 0.2 ns after
* the edge, then falls back well before the end of the phase. The parameter
* glitch is set by the test.
.subckt dtc inp inn clk outp outn vdd vss
vpulse g vss pulse(0 1 {0.5/fclk+0.2n} 10p 10p 0.3n {1/fclk})
boutp outp vss v = v(clk,vss) > 0.5*v(vdd,vss) ? (v(inp) > v(inn) ? v(vdd,vss) : (v(g,vss) > 0.5 ? glitch*v(vdd,vss) : 0)) : 0
boutn outn vss v = v(clk,vss) > 0.5*v(vdd,vss) ? (v(inn) > v(inp) ? v(vdd,vss) : (v(g,vss) > 0.5 ? glitch*v(vdd,vss) : 0)) : 0
.ends
