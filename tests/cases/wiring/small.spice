* Hand-written extracted netlist in Magic's naming, for the wiring report test.
* Expected sums, in fF, of every capacitor with its ends on two different nets:
*   tail  = 1.0 (C0) + 0.5 (C1) + 0.25 (C2)                    = 1.75
*   dip   = 0.5 (C1) + 2.0 (C3) + 0.3 (C4) + 0.2 (C5)            = 3.00
*   din   = 0.25 (C2) + 0.3 (C4) + 1.5 (C6) + 0.45 (C7)          = 2.50
*   clk   = 0.2 (C5) + 0.45 (C7)                                 = 0.65
*   vss   = 1.0 (C0) + 2.0 (C3) + 1.5 (C6)                       = 4.50
* C8 joins two pieces of dip and loads nothing: 0.7 fF on dip alone.
* dip/din imbalance = 3.00 - 2.50 = +0.50 fF.
.subckt small dip din clk vss
X0 dip__a_1_2t0 clk tail__a_3_4t1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 din clk tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
R0 dip dip__a_1_2n0 12.5
R1 dip__a_1_2n0 dip__a_1_2t0 40
R2 tail tail__a_3_4t1 8.0
R3 vss vss__label1xt0 5
C0 tail vss 1.0f
C1 tail__a_3_4t1 dip__a_1_2n0 5e-16
C2 din
+ tail 0.25fF
C3 dip vss 2.0e-15
C4 dip__a_1_2t0 din 300a
C5 clk dip 2e-16
C6 vss__label1xt0 din 1.5f
C7 din clk 0.45f
C8 dip dip__a_1_2t0 0.7f
.ends small
