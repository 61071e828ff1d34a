* Comparator stand-in with unequal delays for the two polarities
* Written for the decision bench tests. outp rises dp after the clock edge when
* inp > inn, outn rises dn after the edge when inn > inp. The parameters dp and
* dn are set by the test.
.subckt dtc inp inn clk outp outn vdd vss
vp p vss pulse(0 1 {0.5/fclk+10p+dp} 1p 1p {0.5/fclk-dp-20p} {1/fclk})
vn n vss pulse(0 1 {0.5/fclk+10p+dn} 1p 1p {0.5/fclk-dn-20p} {1/fclk})
boutp outp vss v = (v(p,vss) > 0.5) && (v(inp) > v(inn)) ? v(vdd,vss) : 0
boutn outn vss v = (v(n,vss) > 0.5) && (v(inn) > v(inp)) ? v(vdd,vss) : 0
.ends
