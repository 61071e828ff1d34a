* Stand-in comparator with a known kick: 10 fF from clk to inp, and 1 pF on each input
.subckt dtc inp inn clk outp outn vdd vss
ckick clk inp 10f
cinp inp vss 990f
cinn inn vss 1000f
routp outp vss 1k
routn outn vss 1k
.ends dtc
