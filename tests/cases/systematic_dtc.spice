* Comparator stand-in with an offset that follows the input common mode
* Written for the systematic offset bench tests. While clk is high the output on the side of
* inp - inn - vos is driven to rise*vdd and the other is low, where vos is
* vos_in + vos_slope*(vcm - vdd/2) at the input common mode vcm. The decision is inverted where
* inp - inn - vos lies between band_lo and band_hi, and dead = 1 leaves both outputs low. The test
* sets every parameter. The outputs are driven through 1 kOhm, so that the bench load gives their
* edges a finite slope.
.subckt dtc inp inn clk outp outn vdd vss
bvos vos vss v = vos_in + vos_slope*((v(inp,vss) + v(inn,vss))/2 - v(vdd,vss)/2)
bside side vss v = ((v(inp,inn) - v(vos,vss) > 0) != ((v(inp,inn) - v(vos,vss) > band_lo) && (v(inp,inn) - v(vos,vss) < band_hi))) ? 1 : 0
boutp outp_drive vss v = (v(clk,vss) > 0.5*v(vdd,vss)) && (dead < 0.5) && (v(side,vss) > 0.5) ? rise*v(vdd,vss) : 0
boutn outn_drive vss v = (v(clk,vss) > 0.5*v(vdd,vss)) && (dead < 0.5) && (v(side,vss) < 0.5) ? rise*v(vdd,vss) : 0
routp outp_drive outp 1k
routn outn_drive outn 1k
.ends
