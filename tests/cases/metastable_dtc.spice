* Comparator stand-in with a band of no decision about its flip
* Written for the noise bench tests. While clk is high the output on the side of inp - inn - vos_in is at vdd and
* the other is low, except within band volts of the flip, where both outputs stay low as a latch does that has
* not left its balance point by the read. dip, lp and ln are the nodes that the noise bench injects its charges into.
.subckt dtc inp inn clk outp outn vdd vss
rdip dip vss 1meg
rlp lp vss 1meg
rln ln vss 1meg
bside side vss v = (v(inp,inn) - vos_in > band) ? 1 : ((v(inp,inn) - vos_in < -band) ? -1 : 0)
boutp outp_drive vss v = (v(clk,vss) > 0.5*v(vdd,vss)) && (v(side,vss) > 0.5) ? v(vdd,vss) : 0
boutn outn_drive vss v = (v(clk,vss) > 0.5*v(vdd,vss)) && (v(side,vss) < -0.5) ? v(vdd,vss) : 0
routp outp_drive outp 1k
routn outn_drive outn 1k
.ends
