* Comparator stand-in with a set offset
* Written for the offset bench tests. While clk is high the output on the side of
* inp - inn - vos_in is at vdd and the other is low. The threshold drifts by drift
* volts per second, the decision is inverted where inp - inn - vos_in lies between
* band_lo and band_hi, and dead = 1 leaves both outputs low. The test sets every
* parameter. The outputs are driven through 1 kOhm, so that the bench load gives
* their edges a finite slope.
.subckt dtc inp inn clk outp outn vdd vss
bside side vss v = ((v(inp,inn) - vos_in - drift*time > 0) != ((v(inp,inn) - vos_in > band_lo) && (v(inp,inn) - vos_in < band_hi))) ? 1 : 0
boutp outp_drive vss v = (v(clk,vss) > 0.5*v(vdd,vss)) && (dead < 0.5) && (v(side,vss) > 0.5) ? v(vdd,vss) : 0
boutn outn_drive vss v = (v(clk,vss) > 0.5*v(vdd,vss)) && (dead < 0.5) && (v(side,vss) < 0.5) ? v(vdd,vss) : 0
routp outp_drive outp 1k
routn outn_drive outn 1k
.ends
