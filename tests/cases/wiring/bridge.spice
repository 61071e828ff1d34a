* Hand-written extracted netlist in Magic's naming, for the path resistance test (sizing in bridge.toml).
* M1 and M2 have two fingers each on a shared tail, and Mtail drains the tail at tail__t. X3 names its drain and
* source the other way round, and X5 is a dummy. Path resistance in closed form, in ohm:
*   M1 source: the tie of tail__s1 and tail__s2 shorts R0. R1, R2 and R3 form a triangle on the tied sources,
*     tail__x and tail__y (sum 60), whose star has arms 10*20/60 = 10/3, 10*30/60 = 5 and 20*30/60 = 10.
*     R = 10/3 + (5 + 40) || (10 + 50) = 10/3 + 180/7 = 610/21 = 29.047619 to tail__t
*   M2 source: R6 || R7 = 60 || 30 = 20 to tail__t
*   M1 drain to port dip: 8 || 8 = 4
*   M2 drain to port din: 8 || 10 = 40/9 = 4.444444
*   gates: no resistor on inp or inn, 0
* Source imbalance = 610/21 - 20 = +9.047619, drain imbalance = 4 - 40/9 = -0.444444.
.subckt bridge dip din inp inn clk vss
X0 dip__f1 inp tail__s1 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X1 dip__f2 inp tail__s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X2 din__f1 inn tail__s3 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X3 tail__s4 inn din__f2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X4 tail__t clk vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 vss__d1 vss vss__d2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.35
R0 tail__s1 tail__s2 5
R1 tail__s1 tail__x 10
R2 tail__s2 tail__y 20
R3 tail__x tail__y 30
R4 tail__x tail__t 40
R5 tail__y tail__t 50
R6 tail__s3 tail__t 60
R7 tail__s4 tail__t 30
R8 dip dip__f1 8
R9 dip dip__f2 8
R10 din din__f1 8
R11 din din__f2 10
C0 tail__t vss 1f
C1 dip din 0.2f
.ends bridge
