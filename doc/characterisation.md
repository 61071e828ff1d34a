# Device characterisation

The comparator and the ladder are sized from tables measured on the kit's own models. `llasize characterise --kit KIT` writes them into `data/<kit>/`, and every file begins with a line saying that it was generated and by which command. Every figure on this page comes from the tables made by `llasize characterise --kit sky130 --jobs 6` and `llasize characterise --kit sg13g2 --jobs 6` at commit b3f5990, unless a table names another run.

## Files

| File | Contents |
|---|---|
| `gmid_<device>.csv` | gm/ID, ID/W, gm/gds, fT, Cgg/W, Cdd/W against L, VGS and VSB at VDS = VDD/2, at every corner of the locked limits files |
| `ron_<device>.csv` | on-resistance times width at full gate drive and 10 mV across the device, at every corner |
| `pelgrom_<device>.csv` | AVT and A-beta of a transistor, with every geometry's own sigmas, sample count and seed |
| `pelgrom_<resistor>.csv` | AR of one resistor model, the same way |
| `<device>.png` | gm/ID against ID/W per L at tt and VSB 0, and both Pelgrom fits with their points |

For a PMOS every voltage and current is given as a magnitude, so VGS is the source-gate voltage and VSB the body-source voltage.

## How the tables are measured

Every deck runs in its own folder under `build/characterise/<kit>/`, with ngspice on one thread and the kit's `.spiceinit` written from the kit file (on SG13G2 the psp103, psp103_nqs, r3_cmc and mosvar OSDI files). The decks are independent and run on a Dask cluster with `--jobs` workers, one deck per worker. A SKY130 run is 55 decks and takes about 30 s on six workers, an SG13G2 run 30 decks and about 5 s. Each deck uses reltol 1e-4, abstol 1e-13 A and vntol 1e-7 V, and `tests/test_characterise_sim.py` holds the narrowest mismatch geometry and the gm/ID deck at ff_hot of each kit within 0.5% of a run ten times tighter. At reltol 1e-6 the PSP models of SG13G2 stalled in the DC sweep of a mismatch deck, and at 1e-5 that deck took about 25 times as long.

| Table | Conditions |
|---|---|
| gm/ID | W 5 um, one finger, L 0.15 (0.13 on SG13G2), 0.18, 0.25, 0.35, 0.5, 1 and 2 um, VSB in four steps from 0 to VDD/2, VGS from 0 to VDD in 25 mV steps. ID is read from a DC sweep. gm, gds, Cgg and Cdd are read from AC runs at 1 MHz at each VGS point, with the gates and then the drains excited, so Cgg and Cdd include the overlap and (for Cdd) the junction capacitance. Points below 1 nA·W/L, where leakage and round-off set the figures, are left out. |
| On-resistance | W 5 um at L 0.15 (0.13), 0.25 and 0.5 um, source and body at the rail, gate at the corner's full supply, 10 mV across the device |
| Mismatch | Typical corner with the kit's mismatch section, VDS = VDD/2. Every one of the 40 pairs of a geometry is in one deck, because each instance draws its own mismatch, and the deck's seed is a fixed function of the device and the geometry. VT is VGS at 100 nA·W/L, interpolated in log(ID). Beta is twice the square of the least-squares slope of sqrt(ID) between VT + 0.2 V and VT + 0.4 V of each device. |
| Resistor mismatch | 40 pairs per geometry at 1 V, sigma of the pair difference in percent of the mean |

The Pelgrom coefficients are the sigma of the pair difference times sqrt(WL), fitted through the origin against 1/sqrt(WL). The fit takes the largest set of geometries that lie within 20% of their own line, and of sets of one size the one with the least squared spread, so that narrow devices far above the line do not set the slope. A geometry outside that set is marked off the line, and the sizer reads the nearest measured geometry's own sigma wherever the nearest geometry is off the line. When fewer than four geometries lie on any one line, every geometry is marked off and the coefficient is the fit over all of them, only for reference. Note that AVT here is the pair convention. The sigma of one device's VT is about 1/sqrt(2) of it, and the tables give that sigma too.

A rerun gives identical tables. CI reruns the gm/ID deck of the NMOS at tt and its narrowest mismatch geometry for each kit (`make check-characterise`) and fails on any written value that differs.

## Pelgrom coefficients

| Kit | Device | AVT (mV·um) | Geometries on the VT line | A-beta (%·um) | Geometries on the beta line |
|---|---|---|---|---|---|
| SKY130 | nfet_01v8 | 6.99 | 4 of 8 | 0.534 | none of 8 |
| SKY130 | pfet_01v8 | 6.99 | 6 of 8 | 0.268 | 6 of 8 |
| SG13G2 | sg13_lv_nmos | 5.28 | 7 of 7 | 0.799 | 4 of 7 |
| SG13G2 | sg13_lv_pmos | 3.40 | 7 of 7 | 0.855 | 4 of 7 |

| Kit | Resistor | W (um) | AR (%·um) | Geometries on the line |
|---|---|---|---|---|
| SKY130 | res_xhigh_po_0p35 | 0.35 | 6.71 | 6 of 6 |
| SKY130 | res_xhigh_po_0p69 | 0.69 | 6.53 | 6 of 6 |
| SKY130 | res_xhigh_po_1p41 | 1.41 | 5.29 | 5 of 6 |
| SKY130 | res_xhigh_po_2p85 | 2.85 | 6.46 | 6 of 6 |
| SKY130 | res_xhigh_po_5p73 | 5.73 | 5.42 | 5 of 6 |
| SG13G2 | rppd | | 2.88 | 5 of 7 |

The beta mismatch of the SKY130 nfet lies on no line. Its sigma times sqrt(WL) runs from 0.09 to 0.83 %·um over the eight geometries without a trend in area, so the sizer reads each geometry's own sigma. It is small beside the VT term: at gm/ID 10 even the narrowest geometry's 3.3% adds 3.3 mV in quadrature to 83 mV.

The SKY130 resistor mismatch is large. A pair with 0.1% sigma of its difference needs (6.53/0.1)² ≈ 4300 um² of res_xhigh_po at W 0.69 um per resistor, against (2.88/0.1)² ≈ 830 um² of SG13G2 rppd.

## Sigmas per geometry

Each row is 40 pairs. Device VT is the sigma of the 80 single-device thresholds, dVT and dbeta the sigma of the pair difference, and "fit" the line's value at that geometry.

### SKY130 nfet_01v8

| W (um) | L (um) | Device VT (mV) | dVT (mV) | On the line | Fit dVT (mV) | dbeta (%) | On the line |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 58.6 | 82.5 | no | 27.8 | 3.32 | no |
| 1 | 0.15 | 18.8 | 31.9 | no | 18.0 | 0.633 | no |
| 4 | 0.15 | 7.63 | 10.1 | yes | 9.02 | 0.303 | no |
| 0.5 | 0.5 | 13.0 | 16.6 | no | 14.0 | 0.180 | no |
| 3 | 0.35 | 4.40 | 5.76 | yes | 6.82 | 0.159 | no |
| 6 | 0.35 | 3.14 | 4.76 | yes | 4.82 | 0.209 | no |
| 5 | 1 | 1.77 | 2.56 | yes | 3.13 | 0.078 | no |
| 10 | 2 | 0.718 | 1.03 | no | 1.56 | 0.076 | no |

The narrow devices at L 0.15 um sit 1.8 and 3.0 times above the line, as the plan expected, and so does the 0.5 um finger of the comparator's tail at L 0.5 um (1.19 times, outside the set of four). The long W 10, L 2 device sits 0.66 times below it. Both comparator fingers that carry the offset (M1/M2 at W 3, L 0.35 and M7 to M10 at W 1, L 0.15) are measured geometries.

### SKY130 pfet_01v8

| W (um) | L (um) | Device VT (mV) | dVT (mV) | On the line | Fit dVT (mV) | dbeta (%) | On the line |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.15 | 19.4 | 29.4 | yes | 27.8 | 1.04 | yes |
| 1 | 0.15 | 12.4 | 15.8 | yes | 18.0 | 0.910 | no |
| 2 | 0.15 | 10.5 | 13.2 | yes | 12.8 | 0.568 | yes |
| 4 | 0.15 | 7.29 | 8.19 | yes | 9.02 | 0.327 | yes |
| 8 | 0.15 | 4.82 | 6.43 | yes | 6.38 | 0.263 | yes |
| 4 | 0.3 | 5.12 | 8.13 | no | 6.38 | 0.117 | no |
| 5 | 1 | 2.62 | 4.03 | no | 3.13 | 0.105 | yes |
| 10 | 2 | 1.05 | 1.43 | yes | 1.56 | 0.059 | yes |

### SG13G2 sg13_lv_nmos

| W (um) | L (um) | Device VT (mV) | dVT (mV) | On the line | Fit dVT (mV) | dbeta (%) | On the line |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | 28.6 | 36.8 | yes | 37.8 | 5.78 | yes |
| 0.5 | 0.13 | 13.8 | 21.5 | yes | 20.7 | 2.94 | yes |
| 1 | 0.13 | 11.6 | 15.9 | yes | 14.6 | 2.29 | yes |
| 4 | 0.13 | 6.37 | 8.52 | yes | 7.32 | 1.59 | no |
| 2 | 0.5 | 3.36 | 4.34 | yes | 5.28 | 0.886 | yes |
| 5 | 1 | 1.66 | 2.28 | yes | 2.36 | 0.456 | no |
| 10 | 2 | 0.778 | 1.01 | yes | 1.18 | 0.264 | no |

### SG13G2 sg13_lv_pmos

| W (um) | L (um) | Device VT (mV) | dVT (mV) | On the line | Fit dVT (mV) | dbeta (%) | On the line |
|---|---|---|---|---|---|---|---|
| 0.15 | 0.13 | 15.3 | 23.6 | yes | 24.3 | 4.44 | no |
| 0.5 | 0.13 | 9.09 | 14.3 | yes | 13.3 | 3.38 | yes |
| 1 | 0.13 | 6.38 | 9.99 | yes | 9.43 | 3.71 | no |
| 4 | 0.13 | 3.61 | 4.81 | yes | 4.71 | 3.58 | no |
| 2 | 0.5 | 2.18 | 3.09 | yes | 3.40 | 0.759 | yes |
| 5 | 1 | 1.04 | 1.47 | yes | 1.52 | 0.370 | yes |
| 10 | 2 | 0.576 | 0.832 | yes | 0.760 | 0.165 | yes |

On SG13G2 the VT mismatch of both transistors follows one line down to W 0.15 um, and the beta mismatch of the PMOS at L 0.13 um stays near 3.5% from W 0.5 to 4 um.

The review's probe measured the SKY130 nfet per device at 22.1 mV (W 1, L 0.15), 4.98 mV (W 4, L 0.15) and 2.66 mV (W 6, L 0.35), diode-connected at 100 nA·W/L with seed 5. These tables give 18.8, 7.63 and 3.14 mV on other seeds at VDS = VDD/2. The difference at W 4, L 0.15 (1.5 times) is larger than the spread of a 40-sample sigma, and its cause was not traced.

### Resistors

| Resistor | W (um) | L (um) | R (ohm) | dR/R (%) | On the line | Fit (%) |
|---|---|---|---|---|---|---|
| res_xhigh_po_0p69 | 0.69 | 2 | 6267 | 5.63 | yes | 5.56 |
| res_xhigh_po_0p69 | 0.69 | 8 | 25188 | 2.57 | yes | 2.78 |
| res_xhigh_po_0p69 | 0.69 | 32 | 100952 | 1.15 | yes | 1.39 |
| res_xhigh_po_0p69 | 0.69 | 64 | 201971 | 0.877 | yes | 0.983 |
| rppd | 0.5 | 2 | 1163 | 2.19 | no | 2.88 |
| rppd | 1 | 4 | 1105 | 1.48 | yes | 1.44 |
| rppd | 2 | 8 | 1071 | 0.615 | yes | 0.721 |
| rppd | 2 | 32 | 4175 | 0.268 | no | 0.360 |
| rppd | 4 | 16 | 1056 | 0.337 | yes | 0.360 |

The other widths and lengths are in the tables. Every SKY130 width was measured at L 2, 4, 8, 16, 32 and 64 um.

## On-resistance

Ron times W at the shortest listed length, in ohm·um. The ladder drivers swing from rail to rail at full gate drive.

| Kit | Device | L (um) | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| SKY130 | nfet_01v8 | 0.15 | 764 | 763 | 1039 |
| SKY130 | pfet_01v8 | 0.15 | 3329 | 4207 | 2871 |
| SG13G2 | sg13_lv_nmos | 0.13 | 626 | 723 | 697 |
| SG13G2 | sg13_lv_pmos | 0.13 | 2027 | 2537 | 1605 |

On SKY130 the NMOS is weakest at ff_hot, because at ss_cold the low temperature outweighs the low supply, while both PMOS and the SG13G2 NMOS are weakest at ss_cold.

## Cross-checks

The fitted coefficients with the gm/ID table predict sigma(dVGS) of a pair, sigma² = sigma(dVT)² + (ID/gm)²·sigma(dbeta)². `python3 -m llasize.characterise.crosscheck --kit KIT` biases one wide pair (W 8, L 0.5 um, a geometry outside the fit) and one narrow pair of each transistor at gm/ID 10 from the gm/ID table, diode-connected, and runs 40 pairs on seeds that the fit did not use. The wide pair is predicted from the table as the sizer reads it, the narrow pair from its own row. It does the same for one resistor geometry per model against AR. The figures below come from that command at commit b3f5990, and `tests/test_characterise_sim.py` runs the same cases and holds each within 20%, with the three misses below listed.

| Kit | Pair | Predicted (mV) | Measured (mV) | Ratio |
|---|---|---|---|---|
| SKY130 | nfet_01v8 W 8 L 0.5 at 70 uA | 3.50 | 3.23 | 0.92 |
| SKY130 | nfet_01v8 W 1 L 0.15 at 26.9 uA | 31.9 | 21.5 | 0.67 (missed) |
| SKY130 | pfet_01v8 W 8 L 0.5 at 17.7 uA | 4.03 | 4.02 | 1.00 |
| SKY130 | pfet_01v8 W 1 L 0.15 at 4.95 uA | 15.8 | 17.8 | 1.12 |
| SG13G2 | sg13_lv_nmos W 8 L 0.5 at 79.9 uA | 2.68 | 3.02 | 1.13 |
| SG13G2 | sg13_lv_nmos W 0.5 L 0.13 at 11.6 uA | 21.7 | 16.5 | 0.76 (missed) |
| SG13G2 | sg13_lv_pmos W 8 L 0.5 at 20.8 uA | 1.75 | 1.55 | 0.88 |
| SG13G2 | sg13_lv_pmos W 0.5 L 0.13 at 5.12 uA | 14.7 | 11.9 | 0.81 |

| Kit | Resistor | Predicted (%) | Measured (%) | Ratio |
|---|---|---|---|---|
| SKY130 | res_xhigh_po_0p35 W 0.35 L 12 | 3.27 | 2.84 | 0.87 |
| SKY130 | res_xhigh_po_0p69 W 0.69 L 12 | 2.27 | 2.54 | 1.12 |
| SKY130 | res_xhigh_po_1p41 W 1.41 L 12 | 1.29 | 1.52 | 1.18 |
| SKY130 | res_xhigh_po_2p85 W 2.85 L 12 | 1.10 | 1.31 | 1.19 |
| SKY130 | res_xhigh_po_5p73 W 5.73 L 12 | 0.654 | 0.796 | 1.22 (missed) |
| SG13G2 | rppd W 1.5 L 6 | 0.961 | 0.772 | 0.80 |

Every wide pair agrees within 20%. The two narrow NMOS pairs miss. Their direct runs give the same sigma at gm/ID 5, 10 and 20 (21.7, 21.5 and 21.4 mV on SKY130, 17.1, 16.5 and 16.2 mV on SG13G2, `--gm-id 5` and `--gm-id 20` at commit 0fab78e), so the bias does not explain them, and two independent 40-sample sigmas differ by about 16% rms. The narrow rows are therefore no better than about ±25% each, and the sizer that reads them must carry that margin. The resistor at W 5.73 um misses by 2%. The three widest strips all measure 1.18 to 1.22 times AR, and two of their fits leave a geometry of 16 um or longer off the line above it, which may be a term that does not scale with area. That was not traced. The misses are listed in `tests/misses.md`.

The gm/ID table is held to the model's own operating point at tt, minimum L, VSB 0 and VGS 0.6 V for all four transistors (gm/ID, ID/W and gm/gds within 2%, Cgg/W within 3% of cgg plus both overlaps, Cdd/W within 10% of cdd, the drain overlap and the junction), the on-resistance to a run that forces its current and reads 10 mV back within 2%, and one SG13G2 rppd deck to the sheet resistance of the kit's typical section times L/W within 5%.

## What is not built

Noise tables (`noise_<device>.csv`, thermal noise factor and flicker coefficient at the tables' bias points) are not built yet and stay in `signoff/pending` as `llasize:noise-tables`.
