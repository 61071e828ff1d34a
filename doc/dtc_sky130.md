# Double-tail comparator on SKY130

The `dtc` cell is a double-tail latched comparator for the 8-bit SAR of llasize. A clocked NMOS preamp integrates the input difference onto Di+ and Di− (nets `dip` and `din`) while the clock is high, and a cross-coupled latch with its own PMOS tail, fed from the inverted clock, regenerates the difference to full swing. Two inverters per side drive the SAR logic load, and two devices on the inputs cancel the charge that the pair draws from them at each clock edge. The clock is low during reset, when both Di nodes are pulled to vdd and both latch nodes to ground, so both outputs rest low and only the winner rises.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, common mode from VDD/2 to VDD |
| clk | input | Comparison clock, compare while high. The figures are for an ideal clock with 20 ps edges; a slower edge lengthens the decision, and driven by one `sky130_fd_sc_hd__inv_1` the decision time fails its row at ss_cold with vcm at 0.81 V (see the section on sign-off) |
| outp, outn | output | Decision, outp high when inp > inn |
| vdd, vss | supply | Supply and ground |

## Devices

The sizes are in `designs/dtc_sky130/sizing.toml`. Every device is a standard-threshold 1.8 V transistor, and every length is 0.15 µm unless given.

| Device | Job | Type | W (µm) | L (µm) | Fingers |
|---|---|---|---|---|---|
| Mtail1 | preamp tail, gate clk | nmos | 1 | 0.5 | 2 |
| M1, M2 | input pair | nmos | 18 | 0.35 | 6 |
| M3, M4 | Di reset, gate clk | pmos | 0.42 | | 1 |
| Mtail2 | latch tail, gate clkb | pmos | 4 | | 2 |
| M5, M6 | latch, cross-coupled | pmos | 4 | | 1 |
| M7, M8 | latch, cross-coupled | nmos | 1 | | 1 |
| M9, M10 | latch input from Di, holds the latch in reset | nmos | 1 | | 1 |
| M11, M12 / M15, M16 | first output inverter | pmos / nmos | 1 / 1 | | 1 |
| M13, M14 / M17, M18 | second output inverter | pmos / nmos | 4 / 1 | | 2 / 1 |
| M19, M20 | clock inverter | pmos / nmos | 2 / 1 | | 1 |
| M21, M22 | kick cancel, gate on inp / inn, drain and source on clk | nmos | 4 | 0.35 | 2 |

The preamp tail is deliberately weak (W 1 µm at L 0.5 µm). It limits the preamp current when the input common mode is at the top of the range, where a strong tail empties both Di nodes before the latch tail has turned on and the decision is lost. A tail of W 2 µm or 4 µm gave a wrong decision at ss_cold after extraction in a probe run.

The input pair is wide and short. At ss_cold its common mode sits at 0.81 V and the pair runs in weak inversion, so its current, and with it the decision time, scales with W/L. At ff_hot the common mode is at VDD, and a wide pair keeps gm/ID up for the preamp's noise there; the noise row still fails at ff_hot (see the section on noise). The short length costs offset, which the offset bench will settle. The wide latch PMOS and the small reset devices were chosen for the decision time at ss_cold after extraction.

M21 and M22 cancel the kick of the inputs through the ladder's source resistance (see the section on source resistance). At the rising clock edge the tail pulls the pair's sources down, and the channel that forms under the pair's gates draws charge out of the inputs. Each cancel device has the pair's length, its gate on one input, and its drain and source on clk. While clk is low its channel is formed. When clk rises it lifts the drain and source, the channel empties, and its charge goes back into the input. Both charges grow with vcm − VT, and the shared length keeps their thresholds together over the corners. At the falling edge the two swap. The cancel devices take their charge from the clock driver, not from vdd, and add 2.8 µm² of gate area to the clk load. With ideal input sources they change neither the decision time nor the supply current of the schematic.

The kit file also describes the low-threshold NMOS (`vt = "lvt"` in a sizing file), and the layout draws its marker. A low-threshold pair was tried and passed the decision time with more margin, but its first-order offset was 4.0 mV against the 3 mV limit and its supply current at ff_hot reached 59.8 µA (`signoff run signoff/dtc_sky130.toml` at commit a8f4481), so the standard pair was kept.

## First-order calculation

The sizing comes from the first-order calculation in `llasize/comparator/first_order.py`. It takes the operating point of every device from one `.op` run per corner (gate capacitance at mid-rail, junction and overlap capacitance, drive current at full gate drive, gm and threshold), and then computes each figure from its terms in closed form.

- Supply current is fclk times the charge drawn per cycle: every switched node (Di+ and Di−, one latch node and its inverter chain into cload, clkb) charged to vdd, the latch tail node from about |VTp|, the pair channels and tail node refilled to vcm − VT through the pair, and the latch tail current that runs through M9 or M10 until the preamp lets go.
- Decision time is the clock inverter delay, the preamp integration of Di from vdd plus the reset kick of M3 down to mid-rail at half the tail current, the latch regeneration τ·ln((VDD/2)/ΔV0) with τ = C/(gm5 + gm7), and two inverter delays into their loads.
- Noise is the sum of three input-referred terms: the preamp integration 4kTγ/((gm/ID)·C_Di·ΔV), the Di reset noise 2kT/C_Di and the latch noise 2kT/C_latch, the last two divided by the square of the preamp gain (gm/ID)·ΔV. The channel noise factor γ of the pair comes from the model's `.noise` at 1 GHz with the drain at vdd and the source at the tail voltage. It is 1.5 to 2.1 over the corners, and the value of 1 that the calculation used before left the preamp term low by a factor of 1.4. The latch term is kT/C of the latch node at one instant. It leaves out the channel noise that the latch devices put on lp and ln while M9 and M10 still conduct, which the noise bench counts and which sets the noise at ff_hot (see the section on noise).
- Offset has a term for every matched pair, each referred to the input through the preamp gain when the latch fires. The section on offset below gives the model and its figures.

The calculation leaves out M21 and M22, which draw no current from vdd and act only through a source resistance.

Run `python3 -m llasize.comparator.first_order` from the project root to repeat it. At commit ca63384 it printed:

| Corner | vdd (V) | Temperature (°C) | vcm (V) | Supply current (µA) | Decision time (ns) | Noise (mV) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 1.35 | 29.8 | 0.282 | 0.47 |
| ss_cold | 1.62 | −40 | 0.81 | 30.9 | 1.084 | 0.30 |
| ff_hot | 1.98 | 125 | 1.98 | 39.7 | 0.209 | 0.62 |

The first-order noise at ff_hot is above its limit (0.5 mV), and so is the noise bench's figure, 0.613 mV on the extracted netlist (see the section on noise). The preamp gain in the table below is the integration gain to mid-rail that the decision time and noise terms use. It is about twice the gain that sets the offset, which is taken where the latch fires (see the section on offset).

| Term at tt | Value |
|---|---|
| Tail current | 160 µA |
| Pair gm/ID | 15.2 /V |
| Preamp gain | 14.6 |
| Di capacitance (devices only) | 10.5 fF |
| Charge per cycle, pair channels and tail node | 84 fC |
| Charge per cycle, latch tail through M9 or M10 | 73 fC |
| Charge per cycle, output chain into cload | 68 fC |
| Decision time, preamp integration | 126 ps |
| Decision time, latch regeneration | 82 ps |
| Decision time, two inverters | 62 ps |
| Channel noise factor of the pair | 1.94 |
| Noise, preamp / reset / latch | 458 / 61 / 64 µV |

## Hand calculation against simulation

The `supply` bench at tt gives 30.8 µA at schematic level, against 29.8 µA from the first-order calculation. `tests/test_benches.py` repeats this comparison on every `make test` and requires a ratio between 0.75 and 1.33, which catches a factor of 2 in either direction.

The first-order decision time is too low. The `decision` bench at tt gives 0.408 ns against 0.282 ns from the first-order calculation. The hand figure leaves out the fall of the tail node at the start of evaluation and takes the latch gm at mid-rail with its tail at vdd. The comparison stays in `tests/test_benches.py` as a listed miss (`tests/misses.md`).

## Schematic simulation

`signoff sim signoff/dtc_sky130.toml BENCH --schematic --corner CORNER` at commit 7f7db61 gives the figures below. The clock and the supply bench's input are those of the section on sign-off.

| Corner | Decision time at vcm (ns) | Decision time at VDD/2 and VDD (ns) | Supply current (µA) |
|---|---|---|---|
| tt | 0.408 | 0.570 | 30.8 |
| ss_cold | 0.842 | 0.842 | 26.0 |
| ff_hot | 0.362 | 0.483 | 46.6 |

## Offset

### Bench

The `offset` bench finds the differential input at which the decision flips, for one mismatch sample in one ngspice run. Each decision is one clock cycle at the corner's clock rate. The clock starts high, so that the operating point at the start of each run is the state at the end of an evaluation and every decision follows a whole reset phase, as it does in the SAR. The run keeps its mismatch across `alterparam` and `reset`, which `tests/test_offset.py` checks on two devices of two samples.

1. Two decisions at −30 mV and +30 mV must go to outn and outp. Otherwise the run fails with "no flip in the search span".
2. Seven bisection decisions narrow the flip to 0.47 mV.
3. A staircase of 11 levels, 0.2 mV apart, runs through the bisection's centre in one transient, one level per clock cycle. It must flip exactly once, from outn to outp, or the run fails.

The figure `vos_mv` is the middle of the step at which the staircase flips, so it is resolved to ±0.1 mV. The bench also prints the bisection's centre (`vsearch_mv`) and the number of decisions (20). A first version started every decision from a DC operating point with the clock low. The tail node then started each evaluation fully charged, and the bisection's flip differed from the staircase's by up to 0.9 mV at offsets near 11 mV, close to the edge of the ±1 mV staircase. With the clock starting high they differ by at most 0.30 mV over the 120 runs of the sign-off run below.

`tests/test_offset.py` runs the bench on a stand-in comparator with a set offset (`tests/cases/offset_dtc.spice`). Offsets of +5, −5 and 0.37 mV and of ±29.5 mV are found within 0.1 mV with their sign. Offsets of ±30.5 mV fail the search. A stand-in whose decision is inverted over 0.2 mV just above its offset fails with three flips in the staircase, one whose threshold drifts with the staircase fails with no flip, and one that never decides fails at the first decision.

### Solver

A staircase at ngspice's default reltol of 1e-3 decided wrongly at 4 mV with no mismatch in a second simulation outside the project, and at vcm = VDD it flipped more than once in 23 of 40 samples. The tolerance and the largest time step were chosen from one mismatch sample (seed 3) at vcm = VDD on the extracted netlist, against tighter runs. Each line is `python3 -m llasize.comparator.cost --netlist build/extracted/dtc.spice --seeds 3 --vcm 1.8 --solver OPTIONS --max-step STEP` at commit a08142b, run eight at a time on eight cores.

| reltol | Largest step | Solver | Offset (mV) | Processor time (s) |
|---|---|---|---|---|
| 1e-5 | 2 ps | sparse | −6.428 | 219 |
| 1e-6 | 5 ps | KLU | −6.428 | 49 |
| 1e-5 | 500 ps | KLU | −6.428 | 14 |
| 1e-4 | 20 ps | KLU | −6.428 | 19 |
| 1e-4 | 500 ps | KLU | −6.628 | 10 |
| 1e-3 | 20 ps | sparse | −6.428 | 32 |
| 1e-3 | 500 ps | sparse | three flips in the staircase, run failed | 12 |

The bench uses reltol 1e-5 with KLU and a largest step of 500 ps, the cheapest setting that gives the tight runs' figure. In `tests/test_offset.py`, `test_solver_against_a_tighter_run_at_vcm_vdd` repeats the comparison on the schematic at vcm = VDD, sample seed 3, against reltol 1e-6 and a 5 ps step, and requires agreement within 0.1 mV. `test_default_reltol_breaks_the_fine_ramp_at_vcm_vdd` runs the same sample at reltol 1e-3 and requires the fine ramp to fail, with more than one flip as on the extracted netlist of the table, or with a winner at its start, as on the schematic with M21 and M22.

### Figures

`signoff run signoff/dtc_sky130.toml` at commit 4637be7 measured the offset on the extracted netlist at tt, over 40 mismatch samples (seeds 1 to 40). `signoff sim signoff/dtc_sky130.toml offset --schematic` at the same commit gave the schematic column, and `python3 -m llasize.comparator.first_order --corner tt --offset --vcm VCM` at commit 759e50f the first-order column. The own rows `offset_sigma_vdd_half` and `offset_sigma_vdd` hold the ends of the input range to the same 3 mV.

| Row | vcm (V) | Sigma, extracted (mV) | Sigma, schematic (mV) | Mean, extracted (mV) | First order (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| offset_sigma | 1.35 | 4.78 | 4.51 | 1.11 | 4.98 | 3 |
| offset_sigma_vdd_half | 0.9 | 4.54 | 4.25 | 1.02 | 4.37 | 3 |
| offset_sigma_vdd | 1.8 | 6.02 | 5.44 | 1.20 | 5.27 | 3 |

All three rows miss the limit by a factor of 1.5 to 2, and the offset is largest at VDD. `python3 -m llasize.comparator.offset_report build/signoff/dtc_sky130/spec/offset --png doc/dtc_sky130_offset.png` wrote the sigma, mean and extremes and the histogram of the 40 offsets at vcm 1.35 V.

![Offset histogram](dtc_sky130_offset.png)

The figures above belong to the layout at 4637be7. The compact floorplan at 21dedff gave 5.23, 5.01 and 6.35 mV in the same rows, although its Di and latch wiring is within 2% of the old. The kit's mismatch models draw per device instance in the order that ngspice reads the netlist, and a new layout makes Magic write its devices in another order, so the same 40 seeds give other samples. `python3 -m llasize.comparator.sample_order --netlist build/signoff/dtc_sky130/netlists/dtc.spice --jobs 6` at commit f374a3d, on the netlist that `signoff run` extracted at 21dedff, gave 5.233 mV with the devices in their own order, as `signoff run` does, and 6.126 mV with the same devices in reverse order. So a sigma from 40 samples moves by about 15% between layouts with no change in the circuit, close to the standard error of a sigma from 40 samples (11%). The offset without mismatch is 0.334 mV on that netlist. With the rails balanced (see the section on balance), `signoff run` at commit a95d4dd gave 5.24, 5.03 and 6.36 mV in the three rows. The layout with M21 and M22 (commit bdfe077) gives 5.67, 5.43 and 6.93 mV, and its offset without mismatch is 0.014 mV, as before.

### Offset without mismatch

The `systematic` bench measures the offset with nominal models, where a layout's own imbalance shows without sampling spread. The row `offset_systematic` holds it between −0.3 and +0.3 mV at every corner, each time at the corner's vcm, at VDD/2 and at VDD. The bench works like the `offset` bench with a finer search:

1. Two decisions at −30 mV and +30.6 mV must go to outn and outp. The upper end lies 2% past the span, so that no bisection point falls on exactly zero input, where a netlist without any imbalance decides neither way.
2. Ten bisection decisions narrow the flip to 0.06 mV.
3. A staircase of 11 levels, 0.02 mV apart, runs through the bisection's centre, offset from it by half a step. It must flip exactly once, from outn to outp.

A cycle decides by the sign of v(outp) − v(outn) at the read when the difference exceeds a tenth of VDD. A smaller difference fails the run. The figure `vsys_mv` is printed once for each common mode, and is resolved to ±0.01 mV.

`tests/test_systematic.py` runs the bench on a stand-in with a set offset (`tests/cases/systematic_dtc.spice`). Offsets of ±0.29 mV, ±0.31 mV and 0 are read within 0.02 mV at all three common modes, and an offset that follows the common mode by ±0.4 mV/V is read against the right vcm in both directions. Offsets of ±30.8 mV fail the search, as do a stand-in that never decides, a band of inverted decisions in the staircase and an output difference of 0.098 VDD, while 0.102 VDD decides. The schematic with M9 shifted by 5 mV at ff_hot gives the same figures at the bench's reltol of 1e-5 and 500 ps steps as at reltol 1e-6 and 5 ps steps (−0.834, −0.499 and −0.834 mV).

`signoff run signoff/dtc_sky130.toml` at commit 406e46e gave 0.014 mV at all nine points on the extracted netlist, which is the first level of the staircase above zero. The layout before the mend of the section on balance gave up to 0.78 mV (see there).

### Split by matched pair

The split puts a known threshold shift on the first device of one pair at a time, with nominal models, and searches the offset on the schematic with a finer copy of the bench (ten bisections, 0.02 mV steps). The offset per volt of shift is the pair's sensitivity. Each term is that sensitivity times the sigma of the pair's drain current difference, referred to the gate, at the bias that the pair has when its term acts, from 40 mismatch samples of the pair (seed 1). The five searches have no sampling spread. `python3 -m llasize.comparator.split` at commit 4637be7 and `python3 -m llasize.comparator.first_order --corner tt --offset` at commit 759e50f gave, at vcm 1.35 V:

| Pair | Shift (mV) | Sensitivity, shift search | Sensitivity, first order | Pair sigma (mV) | Term, shift search (mV) | Term, first order (mV) |
|---|---|---|---|---|---|---|
| M1/M2, input pair | 5 | +1.000 | +1 | 2.11 | 2.11 | 2.11 |
| M3/M4, Di reset | 50 | −0.0024 | −0.0067 | 28.8 | 0.07 | 0.19 |
| M5/M6, latch PMOS | 20 | +0.305 | +0.295 | 8.62 | 2.63 | 2.54 |
| M7/M8, latch NMOS | 50 | −0.0020 | −1.8e-7 | 25.4 | 0.05 | 0.00 |
| M9/M10, latch input | 50 | −0.107 | −0.121 | 30.8 | 3.28 | 3.71 |
| All, root sum of squares | | | | | 4.71 | 4.98 |

The shift search's sum (4.71 mV) lies near the 40-sample schematic figure (4.51 mV). The latch side sets the offset. M9/M10 and M5/M6 together give 4.2 mV, against 2.1 mV from the input pair, so the preamp gain when the latch fires is the lever.

The first-order model refers each pair to the input as follows.

- The input pair has a sensitivity of 1. Its sigma is taken with drains at vdd and the source at the tail voltage of the start of evaluation.
- The latch fires where the balanced latch, swept against a common Di voltage in a DC run, first has a cross-coupled transconductance gm5 + gm7 above the conductance gds5 + gds7 + gds9 on each latch node. At tt this is at Di = 1.45 V, and gm5/gm9 and gm7/gm9 are taken there.
- The latch takes over from M9 and M10 further down, where the same loop gain reaches 2 (Di = 1.32 V at tt), because from there the latch grows as fast as its node would decay on its own load. The factor of 2 was chosen from the shift searches of the committed sizing at the three vcm in the table below, so those searches do not test it. The variant study of the section on design variants compares the model with sizings and topologies that it was not chosen on.
- The preamp gain at the takeover comes from a quasi-static integration from the clock edge. Each Di node falls at the pair's current over its capacitance, the tail node moves with twice the pair current less the current of the tail network, and the gain grows by gm over the Di capacitance and decays by the pair's gds times the gain, so the Di difference shrinks once the pair enters triode. The pair's current, gm and gds come from a DC sweep of one input device over its drain and tail voltage at the row's vcm, and the tail network's current from a DC sweep of the tail node. The tail network is every device that the tail reaches through drains and sources, with the devices that drive their gates, and the clock at its evaluation level, so a switched tail, a biased current tail and a tail capacitor are each modelled from their own devices. Where one device channel joins the tail to a node of its own (the switch of a tail capacitor or of a current source), that node is a second state, with the network's currents from a DC sweep over both voltages. The tail node starts where the pair holds it during reset (0.1 µA with its drain at vdd), and the switched node at its reset voltage. A network without such a node is lumped onto the tail node, sharing charge with the reset voltages of its other nodes.
- M9/M10 compare Di directly, so their sensitivity is −1/gain. The latch PMOS and NMOS are scaled by gm5/gm9 and gm7/gm9 at the firing point.
- The Di reset devices shift the start of integration by their threshold difference over the clock slope (20 ps edge), at the pair's mean current over the integration.
- The latch-side sigmas are taken at the firing bias, where M9 is in triode.
- A latch whose loop gain is already above one with Di at vdd is reported as not held in reset by M9 and M10, since it would fire with no input.

| vcm (V) | Gain, first order | Gain from the M9 shift search (1/sensitivity) | Gain from the offset probe at main 8c71ed8 | M5/M6, first order / shift search / probe | M9/M10, first order / shift search / probe |
|---|---|---|---|---|---|
| 0.9 | 9.76 | 9.9 | | 0.251 / 0.270 / | −0.102 / −0.101 / |
| 1.35 | 8.30 | 9.4 | 8.5 | 0.295 / 0.305 / 0.331 | −0.121 / −0.107 / 0.118 |
| 1.8 | 7.77 | 7.6 | 7.2 | 0.315 / 0.372 / 0.386 | −0.129 / −0.132 / 0.139 |

The probe's sensitivities were taken on the schematic with the extracted wiring added as capacitors. Given the same wiring on Di and the tail, the model gives 0.83 to 1.03 times the probe's figures (`pytest tests/test_offset.py -k latch_sensitivity -s` at commit 759e50f). `tests/test_offset.py` holds the M5/M6 and M9/M10 sensitivities at vcm 1.35 V and 1.8 V to the shift search and to the probe within a factor of 1.3, and every term at 1.35 V to its shift search within a factor of 1.6, with the same sign, so a factor of 2 fails. The terms of M3/M4 (2.8 times high) and M7/M8 (far too low) miss, and both stay in as listed misses in `tests/misses.md`. Both terms are below 0.1 mV in the shift search.

### Cost

`python3 -m llasize.comparator.cost --netlist build/extracted/dtc.spice --seeds 1 2 3` at commit a08142b measured 13.5 to 17.0 processor seconds per sample on the extracted netlist (mean 15.1 s), and 7.9 to 8.1 s on the schematic, with 20 decisions per sample. A staircase of about 70 cycles cost about 50 processor seconds per sample on the extracted netlist in the second simulation outside the project.

| Pass | Netlist | Runs | Where | Processor time |
|---|---|---|---|---|
| Locked row and the two own rows, 40 samples each | extracted (rc) | 120 | `signoff run` in CI | about 30 minutes |
| Solver comparison at vcm = VDD, and the run at reltol 1e-3 | schematic | 3 | unit tests in CI | about 0.5 minutes |
| Split by threshold shift, with the first-order terms | schematic | 6 searches, 7 `.op` and DC decks | unit tests in CI | about 2 minutes |
| `make mc-full`, three rows at 300 samples | extracted (rc) | 900 | outside CI, on request | about 4 hours |
| Quartered-pair fault, `spec:offset_sigma` again | extracted (rc) | 40 | CI, with the resize that makes the row pass | about 10 minutes |

The whole spec check took 162 s of wall time on eight cores in that sign-off run. `.ci/run` on a clean clone at commit 460edfa, held to two cores with `taskset -c 0,1` and run with an empty HOME, took 1596 s of wall time: 531 s of unit tests, 5 s of build and 1058 s of sign-off, of which the spec check took 1054 s. An earlier run at commit de5e536 took 2740 s, while other jobs of this machine shared its two cores. Its sign-off figures, noise included, equal those of the runs at commits 4637be7 and ca63384 to the last printed digit. The sample counts and cycles are fixed by count, and the rc netlist fits, so no lighter extraction is used. The SG13G2 comparator, at about twice the cost per run, would push CI past its 60 minutes on two cores with the same benches (about 35 processor minutes of sign-off here, 70 there, and 9 minutes of unit tests), so its counts and the split of CI between the kits must be settled when it is built.

## Noise

### Bench

The `noise` bench is a command bench, `python3 -m llasize.comparator.noise`, which `signoff run` starts once at each corner on the extracted netlist. ngspice devices make no noise in a transient, so the bench measures how the decision responds to each noise source and then injects the sources as seeded waveforms. Every decision is one clock cycle at the corner's clock rate, with the clock starting high as in the offset bench.

1. Without noise, two decisions at −8 and +8 mV and ten bisections find the flip to 0.016 mV. One decision at 1 mV beyond the flip gives the decision time, samples Di+ every 25 ps and writes clk, Di+, Di−, lp, ln, ltop and clkb over the cycle.
2. The impulse sensitivity of the decision is measured by bisection (eight steps over ±3 mV, 0.023 mV each) of the static input that cancels each of these, all on the same grid as a search with nothing injected:
   - a differential pulse of 5 mV in each tile of the evaluation, one twentieth of the decision time long, from one tile before the clock edge until three tiles in a row after the peak move the flip by less than two steps;
   - a charge of 0.1 fC into Di+ just after the clock edge;
   - a charge of 0.1 fC into lp at seven times from 0.15 to 0.75 of the decision time;
   - a charge of 0.1 fC from ln into lp in each evaluation tile, one twentieth of the decision time long, from one tile before the clock edge until three tiles in a row after the peak move the flip by less than two steps.
3. The shifts of the tiles, over the pulse amplitude, are the decision kernel. They must add up to between 0.8 and 1.2 of a static input. A pulse on inp must lower the flip, a charge into Di+ must raise it, and a charge into lp, alone or from ln, must lower it, or the run fails as a swapped sense.
4. `.noise` with the clock high and both Di nodes forced to the value that Di+ has at the kernel's centroid gives the input-referred density of the preamp. Its mean over the band above fclk/2, weighted by the kernel's |H(f)|², sizes the input noise.
5. The admittance at 10 GHz with the clock low gives the capacitance of Di+ and of lp in reset, and the reset noise is kT/C of Di. In a probe on the schematic at ff_hot, `.noise` integrated to 10 THz gave about 3.5 times kT/C at Di in reset, most of it from a floor of the kit's models above 100 GHz that no decision can follow, so the bench takes kT/C.
6. The latch devices make channel noise on lp and ln through the whole evaluation, and most of it while M9 and M10 still conduct the latch tail current in triode. At the centre of each evaluation tile, `.noise` at 1 GHz gives the density of i(lp) − i(ln), the currents that lp and ln take from sources that hold them, with clk, Di+, Di−, ltop and clkb also held at their values in the transient of step 1. Every device on those nets then sits at its transient bias. The source from ln into lp carries half of that difference, so its density is a quarter of it. Half that density times the tile's length, times the square of the tile's shift per coulomb, summed over the tiles, is the latch-node term.
7. The S-curve runs in one transient: a noise-off pass over seven levels, which must step cleanly from outn to outp, and then the noisy decisions, the levels taken in turn. The levels lie at the flip ±1.5 times the static case's sigma. The input noise is a PWL source with one sample every 20 ps, random only from the first tile to two tiles past the last tile that moves the flip. Charges of 10 ps go into Di+ and Di− just after each edge, each with a sigma of sqrt(kT·C). A current from ln into lp takes a random value at the centre of each evaluation tile, from the first tile to two tiles past the last that moves the flip, joined by straight lines, with the sigma sqrt(S/(2T)) of the tile's source density S and length T. Every source comes from a generator with a fixed seed (20261225), so a rerun gives the same decisions.
8. A maximum-likelihood error-function fit gives `vn_mv` and its standard error `vn_error_mv`. A curve that never crosses 50%, a fit that does not converge and an S-curve cycle that decides neither way each fail the run. Inside a bisection, a cycle that decides neither way lies on the flip itself, where the latch has not left its balance point by the read, so it counts as outp winning, which moves the flip by less than one step, and the run prints a note and `metastable_count`. A decision at either end of a search span must still go one way. With the balanced layout of commit 406e46e one latch-charge bisection at ss_cold landed on such a point (both outputs below 0.3 mV at the read), which failed the run before this rule. So does an S-curve that differs from the static case below by more than a factor of 1.5, after the figures are printed.

The bench prints, besides the figure:

| Figure | Meaning |
|---|---|
| `vn_error_mv` | standard error of the fitted sigma |
| `vn_static_mv`, `vn_ratio` | the static case and the S-curve over it |
| `vn_input_mv`, `vn_reset_mv`, `vn_eval_mv` | the static case's three terms: input, Di reset and latch nodes |
| `vn_latch_mv` | kT/C of lp over the square of the latch gain, a single-charge model of the latch, printed beside the total and not in it |
| `eval_density_pa`, `eval_tile_ps`, `eval_tiles` | largest density of i(lp) − i(ln) over the tiles (pA/√Hz), length of an evaluation tile, tiles up to the last that moves the flip |
| `density_nv` | weighted input-referred density of the preamp (nV/√Hz) |
| `window_ps` | length of an ideal integrator with the kernel's area and energy |
| `gain_reset`, `gain_latch` | Di step, or lp step, over the input that cancels it |
| `cdi_ff`, `clp_ff`, `latch_ps`, `kernel_area`, `decisions_count` | capacitances in reset, time of the latch charge after the edge, sum of the kernel, noisy decisions |

`python3 -m llasize.comparator.noise --corner CORNER` runs the same steps outside `signoff`, on the schematic or on a netlist given with `--netlist`, and `--sources reset,evaluation` injects a subset of the sources (input, reset, evaluation, and latch for the single-charge model).

### Static case

The static case is the bench's second simulation. It adds the three terms as variances:

- the input noise, half the density times the integral of the squared kernel, which is the density over twice the window;
- the Di reset noise, 2kT/C_Di over the square of the Di gain;
- the latch-node noise, the sum over the evaluation tiles of step 6.

The window, the Di gain and the tiles' shifts come from the impulse sensitivity alone, never from the S-curve. The densities from `.noise` enter both the static case and the S-curve's sources, so an error in them would move both alike. Two tests hold them apart. `test_latch_density_in_reset_against_a_lone_device` holds the cell's i(lp) − i(ln) density in reset, where only M9 and M10 conduct on the latch nodes, to twice that of one such device alone at the same bias, within 10%. At ff_hot on the schematic it gives a ratio of 1.000, and the lone device's density is 0.59 times 4kT·gds with its drain at ground. `test_evaluation_tiles_against_tiles_of_half_the_length` repeats the latch-node term with tiles of one fortieth of the decision time and allows 10%.

`tests/test_noise.py` runs the comparison on the schematic at ff_hot with 60 decisions per level. `test_scurve_against_the_static_case_at_ff_hot` requires the S-curve to lie within a factor of 1.5 of the static case, and the static case to equal a hand calculation of its three terms from the density, window, capacitance, gain, tile densities and tile shifts within 1%. In `test_charge_noise_against_its_gains`, an S-curve of the reset and latch-node sources without the input noise must agree with their static terms within 1.5, and must miss them when the gains are doubled. That shows that the gains, and not the input term alone, are held to the transient.

### Solver

The bench uses reltol 1e-5 with KLU and a largest step of 500 ps, as the offset bench does. `python3 -m llasize.comparator.noise_solver --corner ff_hot --netlist build/extracted/dtc.spice --decisions 60` at commit 93809b4 characterised ff_hot once and ran the same S-curve of 420 noisy decisions under each setting, five at a time on eight cores. It reads the kit's models through its own library file, not the sign-off header.

| Settings | Sigma (mV) | Decisions that differ from the bench's settings | Processor time (s) |
|---|---|---|---|
| reltol 1e-5, 500 ps (the bench's) | 0.4394 ± 0.0365 | | 132 |
| reltol 1e-6, 20 ps | 0.4422 ± 0.0368 | 2 of 420 | 336 |
| reltol 1e-4, 500 ps | 0.4480 ± 0.0375 | 2 of 420 | 86 |
| reltol 1e-3, 500 ps | run failed, the noise-off pass decided [1, 0, 0, 1, 0, 1, 1] | | 66 |
| reltol 1e-5, noise step 10 ps | 0.4697 ± 0.0400 | 124 of 420, other noise samples | 149 |

The tighter run decides as the bench does in all but 2 of 420 decisions near the flip, and its sigma agrees within 1%. Reltol 1e-4 agreed as well here and costs less, but it moved the offset bench's flip by 0.2 mV, so both benches keep 1e-5. At the default reltol of 1e-3 the noise-off pass decides wrongly and the run fails. A 10 ps noise step draws other samples, and its sigma agrees within the fit's error.

`tests/test_noise.py::test_scurve_solver_against_a_tighter_run` repeats the comparison on the schematic at ff_hot with 140 decisions and allows at most three to differ. With the latch-node source it gave 0 of 140 at commit 5b29f41.

### Figures

`signoff run signoff/dtc_sky130.toml` at commit 5b29f41 measured the noise on the extracted netlist, and `signoff sim signoff/dtc_sky130.toml noise --schematic` at the same commit on the schematic. `python3 -m llasize.comparator.noise_report --png doc/dtc_sky130_noise.png` wrote the tables and the plot from the run folders.

| Corner | S-curve sigma (mV) | Static case (mV) | Ratio | Input / reset / latch nodes (mV) | Density (nV/√Hz) | Window (ps) | Gain, Di | Latch-node density, peak (pA/√Hz) | Evaluation tile (ps) | Decisions |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.439 ± 0.038 | 0.407 | 1.08 | 0.339 / 0.060 / 0.217 | 7.66 | 217 | 12.5 | 6.68 | 32.7 | 420 |
| ss_cold | 0.304 ± 0.026 | 0.296 | 1.03 | 0.270 / 0.047 / 0.113 | 10.24 | 645 | 13.9 | 5.22 | 67.3 | 420 |
| ff_hot | 0.613 ± 0.032 | 0.637 | 0.96 | 0.448 / 0.079 / 0.445 | 8.64 | 170 | 11.1 | 9.69 | 28.1 | 1050 |

On the schematic:

| Corner | S-curve sigma (mV) | Static case (mV) | Ratio | Input / reset / latch nodes (mV) | Density (nV/√Hz) | Window (ps) | Gain, Di | Latch-node density, peak (pA/√Hz) | Evaluation tile (ps) | Decisions |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.407 ± 0.033 | 0.457 | 0.89 | 0.397 / 0.080 / 0.210 | 7.27 | 151 | 11.1 | 7.21 | 20.3 | 420 |
| ss_cold | 0.322 ± 0.026 | 0.353 | 0.91 | 0.326 / 0.061 / 0.120 | 9.80 | 420 | 12.6 | 5.94 | 41.9 | 420 |
| ff_hot | 0.631 ± 0.033 | 0.652 | 0.97 | 0.507 / 0.112 / 0.394 | 8.19 | 118 | 9.5 | 9.27 | 18.0 | 1050 |

At ff_hot, the worst corner, a hand calculation from the printed figures repeats two terms of the static case. The input term is (8.64 nV/√Hz)² × 0.956² / (2 × 170 ps), 0.448 mV. The reset term is 2kT / (14.28 fF × 11.07²), 0.079 mV, with kT at 125 °C. The latch-node term, 0.445 mV, is the sum over 19 tiles of 28.1 ps, which the printed figures do not repeat; `test_scurve_against_the_static_case_at_ff_hot` writes the sum out from the tiles' densities and shifts. Together they give 0.637 mV, and the S-curve gives 0.613 ± 0.032 mV.

The noise row (0.5 mV) fails at ff_hot: 0.613 ± 0.032 mV on the extracted netlist, with the channel noise of the latch devices during evaluation counted. It is met at tt and ss_cold. At ff_hot the preamp's thermal noise and the latch nodes' noise give about equal parts (0.448 and 0.445 mV of the static case). The latch-node noise comes from M9 and M10 in triode while they still carry the latch tail current, after the cross-coupled devices have already cancelled their conductance on lp and ln. The preamp gain is lowest at ff_hot with vcm at VDD, so this term refers to the input most strongly there. Every resize that lowered it on the estimate (stronger M9 and M10, more preamp gain at VDD) lengthened the time that M9 and M10 carry the latch tail current, and so raised the supply current at ff_hot above 60 µA, or, with a leaner output stage that kept the current, the decision time through 50 kΩ at ss_cold to 1.47 to 1.63 ns on the estimate, to which extraction adds about 23%; none of them came within 0.5 mV after the 15% that extraction adds. The row is listed as out of reach in `signoff/pending`, with the attempts in `tests/misses.md`.

![Noise S-curves](dtc_sky130_noise.png)

### First-order noise

The first-order calculation now takes the pair's channel noise factor from the model (1.94 at tt, 1.46 at ss_cold, 2.11 at ff_hot) in place of 1. Its window is the time for Di to fall from its kicked peak to mid-rail at half the tail current, and its gain is gm/ID times that fall. `tests/test_noise.py::test_first_order_noise_against_the_bench` holds every first-order term, the window and the gain to the bench on the schematic within a factor of 1.5. `pytest tests/test_noise.py -k first_order -s` at commit 93809b4 printed:

| Corner | Quantity | First order | Bench | Ratio |
|---|---|---|---|---|
| tt | window (ps) | 126.5 | 151.2 | 0.84 |
| tt | gain | 14.63 | 11.14 | 1.31 |
| tt | preamp / reset / latch (µV) | 458 / 61 / 64 | 398 / 80 / 42 | 1.15 / 0.76 / 1.52 |
| ss_cold | window (ps) | 526 | 421 | 1.25 |
| ss_cold | gain | 19.59 | 12.59 | 1.56 |
| ss_cold | preamp / reset / latch (µV) | 293 / 39 / 44 | 325 / 61 / 21 | 0.90 / 0.64 / 2.09 |
| ff_hot | window (ps) | 93.6 | 117.2 | 0.80 |
| ff_hot | gain | 12.75 | 9.50 | 1.34 |
| ff_hot | preamp / reset / latch (µV) | 610 / 83 / 84 | 506 / 112 / 68 | 1.20 / 0.75 / 1.23 |

The first-order window is short by a factor of 0.8 at tt and ff_hot and long by 1.25 at ss_cold, and its gain is high by 1.3 to 1.6. With γ from the model the preamp term lies within 0.9 to 1.2 of the bench at every corner, so the first-order noise is on the safe side at tt and ff_hot. Four terms miss and stay in as listed misses in `tests/misses.md`: the gain and the reset term at ss_cold, and the latch term at tt and ss_cold, which the first-order model refers to the input through the preamp gain while the bench finds the latch node 2 to 3 times less sensitive than Di.

### Cost

| Pass | Netlist | Where | Processor time |
|---|---|---|---|
| Noise at three corners, 60 decisions per level at tt and ss_cold, 150 at ff_hot | extracted (rc) | `signoff run` in CI | about 31 minutes (tt 8.1, ss_cold 9.7, ff_hot 13.0 minutes of wall time in `signoff run` on eight cores at commit 5b29f41) |
| S-curve and static case at ff_hot, the reset and latch-node S-curve, the solver comparison, the tiles of half the length, the density of a lone M9 | schematic | unit tests in CI | about 5 minutes (80 s to characterise, then 54, 45, 54, 43 and 20 s, `pytest tests/test_noise.py --durations=10` at commit 5b29f41) |
| First-order terms against the bench at three corners | schematic | unit tests in CI | about 4 minutes (223 s to characterise tt and ss_cold at commit 5b29f41) |
| Solver comparison on the extracted netlist | extracted (rc) | `python3 -m llasize.comparator.noise_solver`, outside CI | about 15 minutes |

The decision count is set from the fit's error. With 60 decisions per level the error is 8% to 9% of sigma, and with 150 it is 5%. ff_hot, with 14% of margin, runs 150 per level, and tt and ss_cold, with 32% and 45%, run 60. The counts are given on the bench's command line in `signoff/dtc_sky130.toml`.

## Kickback

The `kickback` bench feeds inp from the ladder's output resistance and inn through the matching resistor. The ladder is not sized yet, so its unit is a stand-in of the kit's high-sheet poly resistor (`sky130_fd_pr__res_xhigh_po_0p69`, L 15.855 µm, 50 kΩ at tt), given in the kit file. inp sees two arms of two units in parallel, as the R-2R network presents its output, and inn one unit. The differential input is +1 mV in cycles 0 and 1, −1 mV in cycles 2 and 3 and +1 mV in cycle 4, so that each polarity is measured after a cycle of the same and of the other polarity. The figure `vkick_mv` is the largest change of v(inp) − v(inn) from its value at the rising clock edge, over the clock-high phase of cycles 1 to 4. The bench uses reltol 1e-5 and a largest step of 5 ps.

`signoff run signoff/dtc_sky130.toml` on the tree of commit bdfe077 measured the kickback on the extracted netlist.

| Corner | Extracted (mV) | Stretch limit (mV) |
|---|---|---|
| tt | 12.20 | 1.76 |
| ss_cold | 7.04 | 1.76 |
| ff_hot | 13.66 | 1.76 |

The stretch row is missed by a factor of 4 to 8, and `llasize:stretch:dtc_sky130:kickback` holds the figure. At the clock edge the pair draws charge out of both inputs as its channel forms, and M21 and M22 return charge to them as the clock lifts their channels away. The two source networks carry unequal poly capacitance, so part of each common-mode step appears across the inputs. The cancel charge arrives with the 20 ps clock edge, faster than the pair's, and the differential part of this common-mode kick is larger than without M21 and M22 (12.27 mV at ff_hot in `signoff run` at commit 1aac076). A sampling capacitor at the comparator's input, or a ladder of lower resistance, would cut it.

`tests/test_kickback.py` checks the bench in two ways. On a stand-in comparator (`tests/cases/kickback_dtc.spice`) with 10 fF from clk to inp and 1 pF on each input, the bench must give vdd × 10/1000, 18.0 mV at tt, within 3%, and it gives 17.97 mV. At ff_hot, where the kick is largest, the schematic must agree within 2% with a run at reltol 1e-6 and 1 ps steps. ngspice on copies of the ff_hot deck of the sign-off run at commit ca63384, before M21 and M22, with the solver lines changed, gave 11.881 mV at the bench's settings, 11.877 mV at reltol 1e-6 with 1 ps steps and 11.891 mV at reltol 1e-3 with 50 ps steps.

## Source resistance

In the SAR the ladder drives inp through its output resistance R, and inn sees the matching resistor R. The `decision_source` and `supply_source` benches drive each input through one ladder unit, the stand-in of the section on kickback (50 kΩ at tt), from ideal sources behind it. The clock is the ideal 20 ps edge of the other benches.

- `decision_source` runs three common modes of eight cycles each: the corner's vcm, VDD/2 and VDD. In each, two cycles let the source settle to the new common mode, three cycles hold −1 mV and three hold +1 mV. It prints the decision time of the worse polarity at each common mode (`tdec_vcm_ns`, `tdec_half_ns`, `tdec_vdd_ns`) and the worst of the three (`tdec_ns`), which the row `decision_time_source` holds to 1.5 ns. A wrong decision or a winning output that does not rise within the compare phase fails the run. `kcm_mv` is the largest fall of the inputs' common mode below its value at the clock edge while the clock is high.
- `supply_source` runs the same three common modes for 22 cycles each, with ±10 mV in alternate cycles as in the `supply` bench. It prints the average current from vdd over the last 20 cycles of each (`idd_vcm_ua`, `idd_half_ua`, `idd_vdd_ua`) and the highest (`idd_ua`), which the row `supply_current_source` holds to 60 µA.

Both benches use reltol 1e-4, with largest steps of 2 ps and 5 ps. `tests/test_source_benches.py` holds the decision bench at ss_cold, where the decision is slowest, within 1% of a run at reltol 1e-5 with 1 ps steps, and the supply bench at ff_hot within 1% of a run at reltol 1e-5 with 2 ps steps. It also runs both benches on a stand-in whose delay and current follow the input common mode, with the slowest at VDD and then at VDD/2, against a hand calculation, and on a stand-in with a known kick of 164 mV.

### Cancel devices

M21 and M22 (see the section on devices) return to each input the charge that the pair draws from it at the clock edge. `python3 -m llasize.comparator.studies.variants --only committed,no_cancel,cancel_w3,cancel_w5,cancel_w6 --seeds 1-2 --vcm 1.8 --noise-corner none --no-first-order`, and the same command with `--only cancel_inverter`, on the tree of commit bdfe077 ran each variant on the schematic with the study's wiring estimate (its offset column, of two samples, is not used here). The table gives the worst of the three common modes, without the study's correction for extraction.

| Variant | Decision through 50 kΩ, tt / ss_cold / ff_hot (ns) | Current through 50 kΩ, tt / ss_cold / ff_hot (µA) |
|---|---|---|
| no_cancel (no M21, M22) | 1.288 / 2.007 / 1.055 | 60.31 / 50.87 / 74.54 |
| cancel_w3 | 0.876 / 1.286 / 0.742 | 45.29 / 37.78 / 57.50 |
| committed (W 4) | 0.808 / 1.156 / 0.685 | 44.53 / 35.67 / 57.82 |
| cancel_w5 | 0.759 / 1.087 / 0.641 | 45.06 / 35.76 / 59.22 |
| cancel_w6 | 0.722 / 1.173 / 0.631 | 45.82 / 36.04 / 60.78 |
| cancel_inverter (W 4, driven by an inverter of the block from clkb) | 0.917 / 1.373 / 0.752 | 50.92 / 42.48 / 64.23 |

With ideal sources every variant gives the same decision time as no_cancel (1.226 ns at ss_cold), and every variant but cancel_inverter the same current (59.29 µA at ff_hot). The current at ff_hot, where vcm is VDD, rises with the width, because the inputs are lifted above their level at the edge before the pair's own kick pulls them down. W 4 keeps margin in the current and takes the decision time at ss_cold well under its limit. Driven from an inverter inside the block, the cancel charge comes from vdd, and the ideal-source current at ff_hot rises to 65.56 µA, over its limit. On clk, the same charge comes from the clock driver, which the supply rows do not count.

### Figures

`signoff run signoff/dtc_sky130.toml` on the tree of commit bdfe077 gave on the extracted netlist:

| Corner | Decision time at vcm, VDD/2, VDD (ns) | Supply current at vcm, VDD/2, VDD (µA) | Largest common-mode fall (mV) |
|---|---|---|---|
| tt | 0.692, 0.842, 0.710 | 40.2, 41.6, 44.4 | 649 |
| ss_cold | 1.182, 1.180, 1.423 | 34.1, 34.1, 35.9 | 587 |
| ff_hot | 0.590, 0.707, 0.590 | 57.3, 53.5, 57.3 | 709 |

Both rows hold at every corner. The decision time keeps 5% of its limit at ss_cold with vcm at VDD, and the current 4.4% at ff_hot with vcm at VDD. The cancel charge arrives with the clock edge, while the pair's kick follows the fall of the tail and of Di over the next few hundred picoseconds, so the cancellation is not complete at every instant, and the inputs still fall below their level at the edge by the largest fall in the table. At VDD the pair's kick is largest, and the decision at ss_cold is 0.26 ns slower than with ideal sources.

## Layout

`make layout KIT=sky130 BLOCK=dtc` draws every device with Magic's generators and places and wires them with `llasize/layout/place.py` into `build/dtc_sky130/dtc.gds`. The two halves of the comparator are mirror images about the cell's vertical centre line, with the p-side devices (M1, M3, M5, M7, M9, M11 to M14, M21) on the left and their partners on the right. M21 and M22 sit at the two ends of the bottom band, beside the preamp tail. The input pair is a cross-coupled quad of two rows (A B and B A) with a dummy at each row end, and the preamp tail and the latch tail are common-centroid rows with end dummies on the centre line. Each row has its gate tracks on metal 2 on one side and its source and drain tracks on the other. A unit of an even number of fingers is drawn with its sources at both ends and its drains inside, so that the drains of two matched halves never face each other across the centre line. Nets that join rows run on metal 3 spines, and nets that cross the centre line do so on metal 4 bridges, nested with their partners' bridges in a channel between two rows with a grounded or supplied shield at each end. One p-tap ring surrounds the NMOS devices, and the PMOS devices sit in one n-well inside an n-tap ring on vdd. `make picture` draws the picture below from the built GDS with KLayout and the kit's layer colours.

![Layout of the comparator](dtc_sky130_layout.png)

The mirror matters because each Di node carries only about 10 fF of device capacitance. An imbalance of 1% between Di+ and Di− moves the input offset by about 1 mV at this gm/ID. An earlier layout, with the pair in one ABBA row and the wiring left to its own, gave 1.2 fF more on dip than on din after extraction, and the comparator decided wrongly at 2 mV of overdrive. Equal totals are not enough, because a common-mode swing on one net couples differentially into a pair whose two halves couple to it unequally. `make check` runs the wiring report on the netlist of the last `signoff run` and fails when the wiring of a differential pair differs by more than 0.1 fF, when the coupling of the p half to any signal net differs by more than 0.01 fF from the coupling of the n half to that net's mirror, or when the path resistance of a matched terminal differs from its mirror's by more than 0.25 Ω (see the section on balance).

### Floorplan

The layout generator shares the unmatched devices among the rows in every way, orders the row groups in every way (the quad's two rows stay together) and flips each row both ways, and keeps the floorplan whose wiring costs least. It ranks the plans first by a weighted half-perimeter estimate, routes the best six NMOS plans against the best six PMOS plans in every flip, and takes the plan whose routed cost is lowest. The routed cost is the sum over the nets of a weight times the estimated wiring capacitance, plus a small charge for area. The capacitance is estimated from the lengths of each net's tracks, spines and bridges, with an extra for every µm that runs beside a wire of another net at the minimum pitch.

The capacitance per µm of each kind of wire comes from extraction. `python3 -m llasize.layout.wire_fit --kit sky130 --block dtc` at commit e7ad455 drew 15 floorplans, from the best to the worst of the 576 routed plans, extracted each with `signoff run --only pex`, and fitted the wiring outside the device cells of nine nets (dip, lp, xp, outp, inp, tail, ltop, clkb and clk) by least squares.

| Wire | Capacitance |
|---|---|
| met2 track | 0.047 fF/µm |
| met3 spine | 0.165 fF/µm |
| met4 bridge, between shields | 0.407 fF/µm |
| beside another net's track, extra | 0.075 fF/µm |
| beside another net's spine, extra | 0.071 fF/µm |
| constant per net (risers and vias) | 0.63 fF |

The residual is 0.30 fF rms over the 135 points. The same command extracts each unit cell on its own with Magic and sums the capacitance between its terminals, which gives the part of each net that lies inside the device cells and that no floorplan can move.

The weight of a net is what one fF on it costs the decision time at ss_cold and the supply current at ff_hot, each against its margin after extraction at main 4669ffc (128 ps and 0.8 µA). `python3 -m llasize.comparator.wiring_sensitivity --jobs 2` at commit e7ad455 added 5 fF from each net (from each half of a pair) to vss in the schematic and ran the decision and supply benches. `tests/test_wiring_sensitivity.py` holds the figures of dip and din at 5 fF and at 2.5 fF within 10% of each other.

| Nets | Decision time at ss_cold (ps/fF) | Supply current at ff_hot (µA/fF) | Weight |
|---|---|---|---|
| dip, din | 27.1 | 0.719 | 3.0 |
| lp, ln | 14.6 | 0.274 | 1.2 |
| xp, xn | 6.13 | 0.194 | 0.8 |
| tail | 1.79 | 0.203 | 0.7 |
| ltop | 0.29 | 0.101 | 0.35 |
| clkb | 0.01 | 0.068 | 0.25 |

So the Di nodes and the latch nodes set the speed, and the tail, ltop and clkb cost only supply current. The weights are written in `[layout.weights]` of the sizing file, and every other net keeps the generator's default (0.3 for outp and outn, the inputs and clk).

### Wiring

`python3 -m llasize.layout.wiring --design dtc_sky130` read the netlists that `signoff run signoff/dtc_sky130.toml` extracted at main 4669ffc (before) and at commit 21dedff (after). The layout at 21dedff is the one that the generator draws now, shape for shape. The part inside the cells is from `wire_fit` at e7ad455.

| Net | Before (fF) | After (fF) | Change | Inside the cells (fF) | Half of before (fF) |
|---|---|---|---|---|---|
| dip, din | 8.21 | 8.15 | −1% | 2.14 | 4.11 |
| lp, ln | 7.90 | 8.07 | +2% | 1.98 | 3.95 |
| tail | 13.45 | 8.06 | −40% | 5.04 | 6.73 |
| clkb | 14.39 | 15.01 | +4% | 1.05 | 7.20 |
| ltop | 8.53 | 5.09 | −40% | 2.45 | 4.27 |
| xp, xn | 3.96 | 4.13 | +4% | 1.15 | |
| outp, outn | 2.96 | 3.53 | +19% | 0.87 | |
| inp, inn | 5.47 | 5.45 | 0% | 1.76 | |
| clk | 6.45 | 13.91 | +116% | 1.48 | |

| Pair | Imbalance before (fF) | Imbalance after (fF) | Largest coupling imbalance after (fF) |
|---|---|---|---|
| dip/din | +0.002 | +0.002 | +0.0028 (to inn and inp) |
| lp/ln | 0.000 | 0.000 | −0.0010 (to clk) |
| xp/xn | 0.000 | 0.000 | 0.0000 |
| outp/outn | 0.000 | 0.000 | 0.0000 |
| inp/inn | −0.004 | −0.004 | −0.0028 (to din and dip) |

No net reaches half of its wiring at main 4669ffc. The tail and ltop fell by 40%, because each now takes the centre column, where the spines of both halves used to run at the block's edges and the tracks of every row ran out to them. clk gave up the centre column to them and runs on a spine at each side instead, which costs little because the clock is driven from outside. Each net falls short of half for its own reason:

- dip and din. Half of before is 4.11 fF. 2.14 fF of it lies inside the pair, reset and M9/M10 cells, and the constant is 0.63 fF, which leaves 1.34 fF for wire, about 6 µm of spine beside its neighbours. The net must run from the drain track of the lower pair row to the reset device in the first PMOS row, over the upper pair row, the latch NMOS row and the well gap. That is about 14 µm of spine, and the net also crosses the centre line once.
- lp and ln. The latch is cross-coupled, so each latch node is a gate and a drain in both the NMOS latch row and the PMOS latch row. Its spine spans both rows and the well gap, and its bridge of 4.4 µm alone (1.8 fF) uses more than the 1.34 fF that half of before leaves above the cells and the constant.
- tail. 5.04 fF of its 13.45 fF lies inside the cells, because the source strips of the wide pair sit beside its drain strips, so half of before leaves 1.06 fF for its tracks in three rows and its spine.
- clkb and ltop. Both can be halved. With the weights of tail, ltop and clkb raised to 1.5, the generator put M20 beside M19 and the latch tail, and M5/M6 into the latch tail's row, which gave clkb 3.07 fF and ltop 3.79 fF. But lp rose to 9.55 fF, so by the sensitivities that floorplan is about 31 ps slower at ss_cold than main 4669ffc, and dip and din couple to clkb with 0.024 fF of imbalance, which the wiring report fails (a copy of the project at commit f374a3d with those three weights, built and extracted with `signoff run --only drc,lvs,pex`). The floorplan kept spends that wiring where it costs least.

### Balance

Any resize of the comparator is drawn by the same generator, so the generator must keep every matched path balanced whatever the sizes. A probe at main 8c71ed8 drew three other sizings of the same circuit. Each passed DRC, LVS and extraction, but each decided wrongly at 1 mV with nominal models, with 0.6 to 0.8 mV of offset without mismatch at tt and vcm 1.8 V. The sizings are listed in `llasize/layout/studies/balance.toml`.

| Sizing | Change from the committed sizing |
|---|---|
| pair12_latch1p5 | M1, M2 W 12 µm in 4 fingers; M9, M10 W 1.5 µm, L 0.2 µm |
| pair12_latch2_m20 | M1, M2 W 12 µm in 4 fingers; M5, M6 W 8 µm; M9, M10 W 2 µm, L 0.3 µm; M20 W 0.42 µm |
| pair12_latch2 | as pair12_latch2_m20 with M20 as committed |

#### Cause

The vss port was labelled at x = −4.175 µm and the vdd port at x = −3.0 µm, left of the centre line. Every vss source on the right half therefore reached the port node through about 4.1 Ω more rail wiring than its mirror on the left (M9/M10, M7/M8, M12/M16 and M14/M18), and every vdd source through 22 to 24 Ω more (M3/M4, M11/M15 and M13/M17). The ports are ideal sources in every bench, so the port node is the only point at which both halves meet their supply.

This was found by removing groups of parasitics from copies of the netlists extracted at 8c71ed8 and searching each copy with the fine settings of the split (ten bisections, 0.02 mV steps) at ff_hot with vcm at VDD, by scripts kept outside the project. The committed sizing gave 0.78 mV as extracted, 0.02 mV with every resistor shorted, 0.66 mV with every capacitor removed, and 0 with both removed. With only the resistors of vss kept it gave 0.84 mV, and with only those of any other net about 0.02 mV. pair12_latch1p5 gave 1.06 mV as extracted, 0.18 mV with every resistor shorted and 1.04 mV with only the vss resistors kept. Its remaining 0.1 to 0.2 mV came from the Di nets coupling unequally to clkb and vss beside the one-finger M20 in the tail row (−0.0103 fF), which halved when that coupling was grounded. With the second mend below that imbalance is +0.0029 fF.

#### Path resistance

`python3 -m llasize.layout.wiring` gives, for every mirror pair of the sizing file and each of its drain, gate and source, the resistance from the device's terminal nodes to the point where its net joins the rest of the circuit. A port net joins at its port node. Any other net joins at the terminals of the other devices on it, leaving out the mirror partner's terminal, so that the sources of M1 and M2 are each measured to the drain of the preamp tail. The fingers of the extracted netlist are matched to the sizing file by type, size, gate net and the two other nets, and every finger of a device is tied together, as the device's own terminal. The resistance is the effective resistance of the net's resistor network between the two node sets. `tests/test_wiring.py` holds it to the closed-form resistance of a bridge network (610/21 Ω against 20 Ω, `tests/cases/wiring/bridge.spice`) and to an ngspice run of the same network, and fails a missing or garbled netlist or sizing file, a finger that matches no device or two, and a net that a terminal cannot reach.

The limit follows from the offset per ohm, with a resistor in series with one terminal of one half of the schematic at a time. `python3 -m llasize.layout.studies.balance --per-ohm 20 --jobs 2` at commit 50fd79d measured it with the `systematic` bench at vcm = VDD.

| Terminal | tt (mV/Ω) | ss_cold (mV/Ω) | ff_hot (mV/Ω) |
|---|---|---|---|
| M1 source (tail) | +0.110 | +0.086 | +0.124 |
| M5 source (ltop) | +0.069 | +0.036 | +0.125 |
| M9 source (vss) | −0.060 | −0.030 | −0.108 |
| M9 drain (lp) | −0.048 | −0.026 | −0.080 |
| M5 drain (lp) | +0.007 | +0.002 | +0.017 |
| M1 drain, M5 gate, M9 gate, M3 source, M7 source | within ±0.002 | within ±0.001 | within ±0.002 |

These figures have no second simulation or hand calculation beside them. They set only the limit below, which keeps a tenth of the row's margin, and the row `offset_systematic` measures the offset that they would predict.

`make check` fails a difference above 0.25 Ω, which at the largest figure (0.125 mV/Ω) moves the offset by 0.03 mV, a tenth of the ±0.3 mV of the row `offset_systematic`. Before the mend the report gave −4.115 Ω on the vss sources and −22.4 to −24.1 Ω on the vdd sources. After it, no terminal differs by more than 0.12 Ω (M7/M8 gate).

#### Mend

Two changes were made to the generator.

- The shared ports (vdd, vss and clk) are labelled at x = 0 on the lowest metal 2 track that crosses the centre line, and the layout fails if there is none (commit 63961fa). The differential ports keep their mirrored places. `tests/test_layout.py::test_ports_are_labelled_symmetrically` checks the device map.
- A unit of an even number of fingers is drawn with its sources at both ends (commit 6d762a7). Before, each end of a two-finger unit was a drain, and in the input quad the drains of M1 and M2 faced each other 0.34 µm apart across the centre line over the whole 3 µm finger, which coupled dip to din and raised the Di capacitance. The kit file gives the generator's contact options for such a unit, and `tests/test_layout.py::test_even_finger_unit_has_its_sources_outside` checks the met1 of the drawn cell. The committed sizing has no such unit, so its layout is unchanged.

#### Study

`python3 -m llasize.layout.studies.balance` draws, extracts (with `signoff extract`) and measures each sizing of the study file in a project folder of its own. It prints, for each sizing:

- the offset without mismatch from the `systematic` bench at every corner, at the corner's vcm, VDD/2 and VDD;
- the decision time at 1 mV from the `decision` bench at every corner, or the error of a wrong or missing decision;
- the threshold-shift sensitivity of every matched pair at tt with vcm at 1.35 V and 1.8 V, on the extracted netlist and on the wiring estimate (the schematic with each net's extracted wiring as one capacitor to vss), with the same shifts as `llasize.comparator.split`;
- the offset sigma at tt with vcm at VDD over seeds 1 to 80, on both netlists, and their ratio;
- the largest capacitance, coupling and path resistance imbalance of the wiring report.

A sizing is called balanced when its offset without mismatch stays within ±0.3 mV everywhere, it decides right at 1 mV at every corner, and the sensitivities of M1/M2, M5/M6 and M9/M10 are within 10% of the estimate's. M3/M4 and M7/M8 are left out of the mark, because their sensitivities stay below 0.02 mV per mV of threshold shift in every sizing, against 0.1 to 1.3 for the judged pairs. Their ratios are printed. The sigma ratio has no pass mark, because each layout lists its devices in another order and so draws other samples, and two independent 80-sample sigmas differ by about 11%.

The figures after the mend are from `python3 -m llasize.layout.studies.balance --samples 80 --jobs 5` at commit 406e46e for the committed sizing, whose layout is the same at 6d762a7 shape for shape (a layer-by-layer XOR in KLayout), and from `python3 -m llasize.layout.studies.balance --samples 80 --jobs 6 --only pair12_latch1p5,pair12_latch2_m20,pair12_latch2` at commit 6d762a7 for the others. The figures before are from the study, the wiring report and the `systematic` bench of commit 50fd79d copied into a checkout of main 8c71ed8, with `--samples 0`.

| Sizing | Offset without mismatch, largest (mV), before → after | Decision at 1 mV after, at vcm / range ends (ns) | M5/M6 sensitivity ratio at 1.35 / 1.8 V | M9/M10 sensitivity ratio at 1.35 / 1.8 V | Offset sigma at VDD, extracted / estimate (mV) | Area (µm²) |
|---|---|---|---|---|---|---|
| committed | 0.764 → 0.014 | tt 0.653 / 0.896, ss_cold 1.344 / 1.344, ff_hot 0.559 / 0.737 | 1.083 / 1.141 | 1.037 / 1.124 | 6.13 / 6.01 (1.02) | 356.5 |
| pair12_latch1p5 | 1.060 → 0.054 | tt 0.642 / 0.873, ss_cold 1.332 / 1.332, ff_hot 0.539 / 0.708 | 1.333 / 1.374 | 1.121 / 1.230 | 6.73 / 4.71 (1.43) | 366.1 |
| pair12_latch2_m20 | 1.237 → 0.034, none at ss_cold | tt 0.725 / 0.924, ss_cold none, ff_hot 0.595 / 0.750 | 1.121 / 1.765 | 1.044 / 1.721 | 9.69 / 5.47 (1.77) | 450.0 |
| pair12_latch2 | 1.454 → 0.034 | tt 0.678 / 0.921, ss_cold 1.427 / 1.427, ff_hot 0.556 / 0.748 | 1.081 / 1.158 | 1.020 / 1.172 | 6.29 / 5.37 (1.17) | 450.0 |

Before the mend pair12_latch1p5 and pair12_latch2 decided wrongly at ff_hot, and pair12_latch2_m20 at ff_hot and ss_cold. After it, the offset without mismatch is within ±0.06 mV for every sizing that decides, and every sizing but pair12_latch2_m20 decides right at every corner. The largest path resistance difference is 0.12 Ω (M7/M8 gate) in every sizing, against 24.06 Ω before.

Two marks are not met, and `llasize:layout-balance` in `signoff/pending` holds them.

- The sensitivity of M5/M6 and M9/M10 at vcm 1.8 V is 12% to 77% above the estimate's in every sizing. The estimate leaves out resistance and grounds every coupling. `python3 -m llasize.layout.studies.balance --parasitics --only committed,pair12_latch1p5` at commit 0cbd10c repeats the shifts at tt and vcm 1.8 V on copies of the extracted netlist (see the table below). About half of the excess goes with the resistors shorted and half with the couplings grounded. Most of the resistance is that of the device terminals themselves (one diffusion contact is 185 Ω in the kit's extraction rules, so the source of M9 sits about 119 Ω from the vss port through its contacts, li1 and rail), which degenerates M9/M10 and so raises the latch terms against the preamp. The coupling part is mostly the 0.95 fF between dip and din, where the short spine of one Di net runs 0.30 µm beside the long spine of the other for 2.3 µm on each side of the bridge channel. The spines' extent follows from the mirror, which makes both Di nets reach both bridge heights.
- pair12_latch2_m20 makes no decision at ss_cold with vcm at VDD after extraction, before and after the mend, while its wiring estimate decides in 1.38 ns. Decision runs on copies of its extracted netlist (scripts outside the project, at commit 6d762a7) decide when the couplings of clkb or of dip and din are grounded, in 3.38 ns and 2.69 ns at the range ends, and fail with the resistors shorted or with only the clk–clkb coupling grounded. Its clkb pull-down of 0.42 µm leaves no margin for the couplings that the estimate grounds.

| Netlist at tt, vcm 1.8 V | committed M5/M6 | committed M9/M10 | pair12_latch1p5 M5/M6 | pair12_latch1p5 M9/M10 |
|---|---|---|---|---|
| extracted | 0.442 | 0.156 | 0.498 | 0.186 |
| resistors shorted | 0.402 | 0.151 | 0.414 | 0.173 |
| couplings grounded | 0.402 | 0.143 | 0.421 | 0.161 |
| dip–din coupling grounded | 0.407 | 0.144 | 0.445 | 0.168 |
| both | 0.372 | 0.141 | 0.352 | 0.150 |
| wiring estimate | 0.387 | 0.138 | 0.362 | 0.151 |

The sensitivities are magnitudes, in mV of offset per mV of threshold shift.

### What was tried

Each change below was built and extracted, and none was kept. The first was committed and signed off whole, and the others were made to the code of a copy of the project.

| Change | Outcome |
|---|---|
| No shields at the ends of the bridge channels (commit 415a8fa, `signoff run`) | dip 7.52 fF and lp 7.16 fF, but the comparator decided wrongly at 1 mV at every corner. Without the shields, the outer bridges of each channel lie beside different rows, and dip and din couple to ln and lp with 0.036 fF of imbalance. `python3 -m llasize.comparator.sample_order` at commit f374a3d gave an offset of 1.341 mV without mismatch on that netlist, against 0.334 mV on the netlist of 21dedff. The wiring report now fails such a layout. |
| Spines 0.45 µm and 0.6 µm apart, in a block 1.5 µm and 2.5 µm wider on each side (layout code of 21dedff) | dip 7.78 fF and 7.48 fF against 8.15, lp 8.07 fF and 8.93 fF against 8.07, area 449 µm² and 521 µm² against 356 |
| The quad's rows holding M9/M10, M7/M8 or the inverters outside their dummies (layout code of 21dedff, the best of 15 plans by routed cost) | dip 10.0 fF and lp 10.5 fF |
| Every order of the rows, with the quad's two rows apart (layout code of 21dedff, routed cost only) | the same floorplan as the generator's, at the same routed cost |
| Drain met1 over the whole strip with a contact at every licon (`viadrn 100` in the kit file, in a copy of the project at commit 69ae6c5 with the balance study added, `python3 -m llasize.layout.studies.balance --samples 0 --only committed,pair12_latch1p5`) | dip rose from 8.05 to 9.61 fF and lp from 8.11 to 8.56 fF on pair12_latch1p5, whose decision at ss_cold slowed from 1.438 to 1.478 ns, and its dip/din coupling imbalance to clkb grew to −0.015 fF. The drain resistance fell (M5 drain 185 to 107 Ω, M9 drain 174 to 134 Ω), but the sensitivity of M5/M6 at vcm 1.8 V rose to 1.37 times the wiring estimate's. On the committed sizing the offset without mismatch rose to 0.08 mV and the M9/M10 sensitivity to 1.15 times the estimate's. |

Larger cuts need a floorplan in which the Di nodes no longer run from the pair past the latch NMOS row to the first PMOS row, for example with the Di reset devices in a second n-well beside the pair. The search over this row-and-spine wiring found none.

## Design variants

The committed comparator misses its three offset rows after extraction, and the latch side (M5/M6 and M9/M10) gives most of the offset at every vcm. Both latch terms are divided by the preamp gain when the latch takes over, and that gain falls as vcm rises, because the input pair leaves saturation once Di falls below vcm − VT. A study of design variants within the double-tail family looked for more gain ahead of the latch, or a smaller latch-side mismatch, at no cost in decision time, supply current or noise.

### Study

The variants are kept in `designs/dtc_sky130/variants/study.toml`. Each one changes, removes or adds devices of the committed sizing file, and says what it changes, the term it aims at and what was expected of it. `python3 -m llasize.comparator.studies.variants --render` writes each variant's sizing file and cell views (schematic, symbol and netlist) into a folder of its own name beside the study file. `python3 -m llasize.comparator.studies.variants --only NAMES` then runs each variant's schematic netlist with the wiring of the committed layout added as one capacitor per net, as the offset probe at main 8c71ed8 did. The wiring comes from the balance study at commit 406e46e (dip and din 8.15 fF, lp and ln 8.07 fF, tail 8.06 fF, clkb 15.0 fF), and a variant gives a stand-in for every net that it adds (3 fF for ct). It measures, with the project's own benches:

- the offset sigma at tt over 40 samples at vcm 1.35 V, 0.9 V and 1.8 V (`--seeds`, `--vcm`),
- the decision time at each corner's vcm and range ends, with any wrong decision a failure, raw and times the probe's extracted-to-estimate factor (1.119 at tt, 1.114 at ss_cold, 1.088 at ff_hot),
- the supply current at every corner and the noise at ff_hot (150 decisions a level); the noise figures in the tables of this section were measured before the noise bench counted the channel noise of the latch devices during evaluation, so they are low (see the section on noise),
- the sum of W·L, and the first-order offset of each vcm with its gain.

A failed sample fails its sigma. The screen below used seeds 1 to 16 at vcm 1.8 V only, and the finalists all 40 samples at the three vcm. Seeds 1 to 16 read the committed sizing high (7.65 mV against 5.60 mV over 40) and the low-threshold sizing `trim` low (2.46 mV against 5.97 mV over 40). The cause of the second was not traced. A figure from the screen is therefore only a ranking within one family, and only the 40-sample figures decide.

The chosen variant's offset bench agrees with a run at reltol 1e-6 and 5 ps steps to the printed digit at vcm 1.8 V (−3.1469 mV with seed 3, `tests/test_variants.py`). `tests/test_variants.py` also renders every variant again and compares its views with the committed ones.

### Finalists

The finalists were measured over seeds 1 to 40 at the three vcm. Each offset is given with the first-order prediction in brackets, and the decision time is corrected by the extracted-to-estimate factor. `python3 -m llasize.comparator.studies.variants --only cap_tail41,reg_p16_t2w6,strong_m9` ran at commit 7819ac7, and the other rows with the same command on copies of the study file at commits 759e50f to 37ba57b, whose benches and variants are those of 7819ac7 (the study file holds the same entries now). `--first-order-only` at commit 7819ac7 gave the predictions of the rows that were not run there.

| Variant | Change from the committed sizing | Offset 1.35 / 0.9 / 1.8 V (mV) | Decision tt / ss_cold / ff_hot (ns) | Current tt / ss_cold / ff_hot (µA) | Noise ff_hot (mV) | Sum of W·L (µm²) |
|---|---|---|---|---|---|---|
| committed | none | 4.84 / 4.81 / 5.60 (5.01 / 4.38 / 5.32) | 0.920 / 1.365 / 0.758 | 40.9 / 36.8 / 59.3 | 0.427 | 18.2 |
| cap_tail41 | tail capacitor of 80 µm² behind a short switch, M9/M10 W 2, Mtail2 W 8, M11/M15 W 0.42 | 2.82 / 2.58 / 3.50 (3.06 / 2.70 / 3.21) | 0.799 / 1.381 / 0.592 | 38.9 / 45.0 / 56.0 | 0.301 | 98.7 |
| cap_tail44 | cap_tail41 with another switch size | 2.76 / 2.57 / 3.42 (3.00 / 2.68 / 3.16) | 0.853 / 1.436 / 0.649 | 39.9 / 46.4 / 58.0 | 0.265 | 98.7 |
| reg_p16_t2w6 | M9/M10 W 2 L 0.3, Mtail1 W 1.2, Mtail2 W 6, pair W 16, lighter latch and clock loads | 3.21 / 2.93 / 3.64 (3.36 / 3.01 / 3.55) | 0.936 / 1.457 / 0.756 | 41.8 / 42.1 / 58.5 | 0.427 | 17.5 |
| reg_t2w8 | M9/M10 W 2 L 0.3, Mtail2 W 8 | 3.08 / 2.91 / 3.42 (3.28 / 2.98 / 3.44) | 0.988 / 1.544 / 0.787 | 47.8 / 49.7 / 67.3 | 0.429 | 19.7 |
| strong_m9 | M9/M10 W 3 L 0.3 | 2.43 / 2.31 / 2.83 (2.46 / 2.35 / 2.55) | 1.237 / 1.924 / 1.004 | 47.9 / 48.5 / 69.6 | 0.372 | 19.7 |
| bias_lvt | biased current tail behind the switch, low-threshold pair, M9/M10 W 2 L 0.3 | 3.99 / 3.92 / 4.67 (4.04 / 3.97 / 4.17) | 1.107 / 1.529 / 0.891 | 53.2 / 43.1 / 83.1 | 0.508 | 25.1 |
| trim | low-threshold pair of W 17, M9/M10 W 2 L 0.3, two fingers on M5 to M10, lighter loads | 4.24 / 4.05 / 5.97 (4.32 / 4.18 / 4.45) | 0.931 / 1.278 / 0.787 | 37.9 / 30.6 / 57.7 | 0.397 | 17.1 |

Every family kept a finalist. The biased tail raised the gain most (11.1 at vcm 1.8 V in the first-order model, against 7.7 for the committed tail), but after the decision its slow tail lets Di fall for nanoseconds while M9 or M10 still draws the latch current, so it needs 83 µA at ff_hot. Every later latch release that was tried (a slower clock inverter, a delayed or Di-gated latch tail, low-threshold M9/M10) cost offset, because at vcm 1.8 V the Di difference peaks 200 to 250 ps after the clock edge, when the pair leaves saturation, and the latch must take over then. strong_m9, from the model, takes over at Di = 1.07 V near that peak and has the lowest offset, but needs 1.924 ns at ss_cold and 69.6 µA at ff_hot.

The first-order model of the section on offset predicts every finalist within a factor of 1.3 at every vcm but one, trim at vcm 1.8 V (4.45 against 5.97 mV, a factor of 1.34). It refers the latch terms through the integrated preamp gain, and it does not know the decision time or supply current of a variant, which the benches alone give.

### Choice

cap_tail41 is chosen. Its preamp tail Mtail1 is a short switch (W 0.84 µm, L 0.15 µm) from the tail to a node ct, where an NMOS capacitor Mct (W 40 µm, L 2 µm, gate on vdd, channel on ct, about 0.7 pF) integrates the pair current, and Mrst (W 1 µm, gate clkb) empties ct during reset. M9 and M10 are W 2 µm, Mtail2 W 8 µm, and the first output inverters' PMOS W 0.42 µm. Every row except the offset keeps margin on the estimate: decision time 1.381 ns at ss_cold (8% below 1.5 ns), supply current 56.0 µA at ff_hot (7% below 60 µA), noise 0.301 mV at ff_hot.

Seeds 41 to 80 gave 3.03, 2.70 and 3.98 mV (`python3 -m llasize.comparator.studies.variants --only cap_tail41 --seeds 41-80 --corners tt --noise-corner none` at commit a391301), so the 80-sample sigma is 2.93, 2.64 and 3.75 mV at vcm 1.35 V, 0.9 V and 1.8 V. It misses the aim of 2.0 mV at all three vcm, by 0.9, 0.6 and 1.8 mV, and at vcm 1.8 V it misses the 3 mV limit on the estimate itself. With the 1.1 to 1.25 times that extraction has added to the committed sizing, it would land near 3.2 to 3.7, 2.9 to 3.3 and 4.1 to 4.7 mV, so all three offset rows would still be missed.

The gain is the limit. The tail capacitor ends the integration, but the charge it takes grows with vcm − VT, about eight times from vcm 0.81 V at ss_cold to 1.98 V at ff_hot. A capacitor small enough to leave the pair in weak inversion at 1.8 V starves the pair at ss_cold, and one large enough for ss_cold acts almost as the committed tail. A threshold-shift probe outside the project put the gain of the capacitor alone at most 10% above the committed tail's. What the capacitor does buy is current: cap_tail29 needs 56.9 µA at ff_hot, against 60.8 µA for the same sizes with the tail device to vss and no capacitor (ref29_nocap), and that current paid for wider M9/M10 and a stronger Mtail2, which gave most of the offset's fall from 5.60 to 3.50 mV at 1.8 V. Every further step tried (a larger pair, longer M5/M6, a weaker switch) crossed 60 µA at ff_hot or 1.5 ns at ss_cold.

The committed design stays. The layout generator drew the unit cells of cap_tail41 and then found no floorplan for its 24 devices within 10 minutes, when the run was stopped, so the chosen variant cannot be drawn yet. A variant that keeps the committed devices can be drawn, and a trial showed what extraction does to one. The low-threshold sizing `trim`, drawn by the generator and signed off whole in a copy of the project at commit 759e50f, gave 1.666 ns at ss_cold (the estimate's corrected figure was 1.278 ns) and −0.97 mV of offset without mismatch at ff_hot, against the −0.3 to 0.3 mV row. The offset without mismatch at tt fell to 0.014 mV at every vcm with every resistor of its extracted netlist shorted. Its decision time at ss_cold was 1.269 ns with the couplings between signal nets grounded, and 1.114 ns with the couplings grounded and the resistors shorted (the run with the resistors shorted alone stopped without finishing its transient). So the new unit structure (two fingers on M5 to M10) was not balanced in resistance, and its couplings slowed the decision. The trial's offset sigmas were 3.95, 3.65 and 6.68 mV, 0.90 to 1.12 times its 40-sample estimate. It ran in a folder beside the project, where `signoff run` found no lock to compare. Its input pair of W 17 µm in six fingers lands off the 5 nm grid (2.84 µm a finger), which the wiring report cannot match to the sizing. `decision_time_range` and `offset_systematic` pass today, so such a variant must not become the design.

The next step needs from the layout generator a place for the tail capacitor and its switch and reset devices, with the new net ct, path resistance balanced for every unit structure that a variant uses, and finger widths on the grid. The variant then needs a `signoff run` in which every row that passes today still passes.

### What was tried

Each row is one attempt of the study file, with the figures of the screen (offset at vcm 1.8 V over seeds 1 to 16; decision time, corrected, and supply current at tt, ss_cold and ff_hot). `python3 -m llasize.comparator.studies.variants --seeds 1-16 --vcm 1.8 --noise-corner none --no-first-order --jobs 4` ran every variant at commit 547f83c (tail-capacitor and own attempts at 63136b9, the same benches and variants), and `--results FILE --record` at commit 6477bb0 printed the table. The three sizings of the offset probe at main 8c71ed8 that were carried through layout are in the balance study of the section on balance (pair12_latch1p5, pair12_latch2_m20 and pair12_latch2).

| Variant | Change | Aimed at | Expected | Offset 1.8 V (mV) | Decision, corrected, tt / ss_cold / ff_hot (ns) | Current, tt / ss_cold / ff_hot (uA) |
|---|---|---|---|---|---|---|
| committed | the committed sizing, unchanged | not written | the probe's figures: 4.84, 4.81 and 5.60 mV, 1.365 ns at ss_cold and 59.3 uA at ff_hot | 7.65 | 0.920 / 1.365 / 0.758 | 40.9 / 36.8 / 59.3 |
| bias_tail | preamp tail as a current source held by a bias inside the block, behind the clocked switch Mtail1 | a pair current that does not follow vcm, so gm/ID and the gain when the latch fires stay high at VDD | a gain near 10 at every vcm, the current set by the bias rather than by vcm | 6.73 | 1.059 / 1.597 / 0.842 | 49.1 / 42.3 / 71.8 |
| cap_tail | dynamic-bias preamp: the clocked switch Mtail1 charges a tail capacitor, emptied during reset | an integration that ends by itself with the pair in weak inversion, where gm/ID is highest | the integration ends with the pair in weak inversion and the charge per cycle is bounded | failed | 0.776 / 2.265 / 0.536 | 28.5 / 43.9 / 44.7 |
| lvt_latch | low-threshold latch input devices M9 and M10 | a later latch release: Di falls further before M9 and M10 let the latch go | Di falls further before M9 and M10 let go, so more gain when the latch fires | 8.82 | 0.947 / 1.479 / 0.744 | 41.3 / 37.9 / 58.8 |
| late_latch | latch tail turned on by clkb through two more inverters | a later latch release: Di falls further before the latch tail turns on | more gain when the latch fires and less latch tail current through M9 and M10 | failed | failed / failed / 0.781 | 41.1 / 30.9 / 58.3 |
| strong_m9 | M9 and M10 at W 3, L 0.3 | a later takeover by the latch, near the gain's peak where the pair leaves saturation, and six times the gate area of M9 and M10 | first order: gain 9.9 and 2.55 mV at vcm 1.8 V, with the takeover at Di 1.07 V; slower and more current | 3.34 | 1.237 / 1.924 / 1.004 | 47.9 / 48.5 / 69.6 |
| strong_m9_w2 | M9 and M10 at W 2, L 0.3 | part of the later takeover of strong_m9 for less decision time and current | between the committed sizing and strong_m9 | 4.23 | 1.088 / 1.690 / 0.877 | 44.6 / 43.2 / 63.7 |
| strong_m9_pair24 | M9 and M10 at W 3, L 0.3, input pair at W 24 | the later takeover of strong_m9, with more pair current at ss_cold's low vcm for the decision time | faster at ss_cold from the wider pair | 3.02 | 1.305 / 1.997 / 1.065 | 53.4 / 51.5 / 79.7 |
| strong_m9_late | M9 and M10 at W 3, L 0.3, with the latch tail turned on by clkb through two more inverters | the later takeover of strong_m9, with less latch tail current through M9 and M10 while Di falls | strong_m9's offset with less current | 4.01 | 1.237 / 2.107 / 1.004 | 45.2 / 46.0 / 67.1 |
| cap_tail2 | cap_tail with a pair of 2.7 times the gate area at the same length, twelve fingers a side | a lower pair term and a pair in weaker inversion, higher gm/ID at vcm 1.8 V and more current at ss_cold | pair term 1.5 mV, higher gain in weaker inversion | 7.04 | 1.311 / 3.511 / 0.787 | 34.5 / 78.5 / 87.6 |
| cap_tail3 | cap_tail with a tail capacitor of a fifth of the gate area, 2 um2 | a tail that rises towards vcm - VT before the latch fires at vcm 1.8 V, for the pair's gm/ID (probe of the gain, not a candidate at ss_cold) | tail near vcm - VT when the latch fires, gain well above 7.2 | 7.32 | 23.509 / 46.819 / 22.579 | 136.9 / 94.0 / 153.1 |
| cap_tail4 | cap_tail with a low-VT input pair | more pair current at vcm 0.81 V and ss_cold, where the tail capacitor starves the pair in weak inversion | exponentially more pair current at vcm 0.81 V | failed | 0.649 / 2.620 / 0.464 | 29.0 / 24.8 / 48.1 |
| cap_tail5 | cap_tail2 with twice the tail capacitor, 40 um2 | a smaller rise of ct at vcm 0.81 V and ss_cold, and a lower final Di, so that M9/M10 turn off after the decision | smaller ct rise, Di below VT of M9 after the decision | failed | 0.810 / 1.621 / 0.583 | 38.6 / 41.4 / 64.9 |
| cap_tail6 | cap_tail5 with a wider reset of ct and M9/M10 of four times the gate area at the same W/L | the M9/M10 term, and no memory of the last decision in ct | M9 term halved | 5.05 | 0.947 / 2.314 / 0.639 | 40.5 / 52.4 / 67.7 |
| cap_tail7 | cap_tail6 with M5/M6 of four times the gate area at the same W/L | the M5/M6 term | M5 term halved | 4.91 | 1.118 / 2.754 / 0.747 | 41.9 / 49.2 / 69.4 |
| cap_tail8 | committed tail with a tail capacitor driven by clkb, an NMOS of 2 um2 with its channel on tail | a kick of the tail below vss at the clock edge at low vcm, where the capacitor is inverted, and none at vcm near VDD, where it is not | tail kicked below vss at low vcm only | 7.35 | 0.746 / 1.101 / 0.618 | 39.2 / 32.0 / 58.9 |
| cap_tail9 | cap_tail8 with a kick capacitor of 20 um2 | a kick large enough against the pair's gate-source capacitance on tail | a kick large against the pair's Cgs | failed | failed / failed / 0.563 | 42.2 / 33.4 / 59.0 |
| cap_tail10 | cap_tail with a tail capacitor of 40 um2 and a reset of W 1 | the ss_cold decision at vcm 0.81 V against the current at ff_hot, first point of a scan of the capacitor | faster Di fall at vcm 0.81 V | failed | 0.648 / failed / 0.444 | 31.3 / 29.5 / 44.9 |
| cap_tail11 | cap_tail with a tail capacitor of 80 um2 and a reset of W 2 | the ss_cold decision at vcm 0.81 V against the current at ff_hot, second point of the scan | as cap_tail10 | failed | 0.679 / failed / 0.436 | 33.8 / 28.1 / 48.4 |
| cap_tail12 | cap_tail10 with the committed tail device as the switch (W 1, L 0.5) | a switch that limits the pair current at vcm near VDD, where the strong switch lets Di collapse before the latch fires | the switch limits the pair current near VDD | 7.36 | 1.066 / 1.774 / 0.852 | 36.5 / 40.3 / 53.6 |
| cap_tail13 | cap_tail12 with a switch of half the strength (W 0.84, L 1) | a lower pair current at vcm near VDD, for a slower Di fall and a pair nearer weak inversion when the latch fires | slower Di fall, pair nearer weak inversion | 6.94 | 1.634 / 2.627 / 1.324 | 45.1 / 54.7 / 68.9 |
| cap_tail14 | cap_tail12 with M9/M10 of twice the length (W 1, L 0.3) | the M9/M10 term by area, and a release of lp/ln after a smaller Di fall, for the ss_cold decision | earlier release of lp/ln | failed | 0.989 / 1.663 / 0.769 | 35.9 / 38.3 / 50.5 |
| cap_tail15 | cap_tail12 with M9/M10 at W 2, L 0.3 and M5/M6 at W 8, L 0.3 | both latch terms by four times the gate area at the same W/L, and the cost in decision time at ss_cold | both terms halved | 3.93 | 1.533 / 2.912 / 1.132 | 40.5 / 48.1 / 58.2 |
| cap_tail16 | cap_tail12 with a PMOS tail capacitor, gate on ct, channel and well at vdd | the same capacitor to vdd in the other device type | as cap_tail12 | 7.27 | 1.142 / 2.006 / 0.896 | 35.8 / 44.4 / 53.3 |
| cap_tail17 | cap_tail12 with the tail capacitor to vss, an NMOS with its gate on ct and its channel at vss | a capacitor that is small until ct passes VT, so the charge at low vcm is set by the switch and not by the capacitor | small capacitor until ct passes VT | 6.92 | 2.108 / 45.471 / 1.157 | 36.2 / 94.1 / 58.2 |
| cap_tail18 | cap_tail12 with a tail capacitor of 80 um2 | the ss_cold decision at vcm 0.81 V, by a smaller rise of ct | smaller ct rise | 7.47 | 0.986 / 1.544 / 0.802 | 38.2 / 38.1 / 55.5 |
| cap_tail19 | cap_tail18 with M9/M10 of twice the length (W 1, L 0.3) | the M9/M10 term by area, and the earlier release of lp/ln seen in cap_tail14 | as cap_tail14 | failed | 0.933 / 1.493 / 0.736 | 37.7 / 36.8 / 53.0 |
| cap_tail20 | cap_tail18 with M5/M6 of twice the length (W 4, L 0.3) | the M5/M6 term, by area and a lower gm of M5/M6 against M9/M10 | lower gm of M5/M6 | 6.90 | 1.278 / 2.211 / 0.988 | 36.7 / 33.5 / 53.3 |
| cap_tail21 | cap_tail18 with M5/M6 at W 8, L 0.3 | the M5/M6 term by four times the area at the same W/L | term halved | 7.09 | 1.159 / 2.083 / 0.909 | 39.1 / 36.6 / 56.2 |
| cap_tail22 | cap_tail18 with M9/M10 of twice the width (W 2, L 0.15) | the M5/M6 term by a higher gm of M9/M10, and the M9/M10 term by area | M5 sensitivity down | 4.21 | 1.199 / 1.932 / 0.968 | 41.6 / 45.6 / 63.9 |
| cap_tail23 | cap_tail18 with half the latch tail (Mtail2 W 2) | the M5/M6 term by a lower overdrive of M5/M6 | lower overdrive of M5/M6 | 7.59 | 1.146 / 1.807 / 0.920 | 35.7 / 32.8 / 52.4 |
| cap_tail24 | cap_tail18 with M9/M10 at W 2, L 0.15 and M5/M6 at W 4, L 0.3 | both latch terms, with M9/M10 stronger against M5/M6 | not written | 5.36 | 1.439 / 2.315 / 1.118 | 38.9 / 37.8 / 59.8 |
| cap_tail25 | cap_tail22 with twice the latch tail (Mtail2 W 8) | the ss_cold decision, by a faster latch | faster latch | 3.83 | 1.100 / 1.773 / 0.889 | 45.6 / 54.7 / 69.1 |
| cap_tail26 | cap_tail22 with a pair of twice the width (W 36, L 0.35) | the ss_cold decision by more pair current at vcm 0.81 V, and the pair term by area | more pair current at vcm 0.81 V | 3.32 | 1.507 / 2.411 / 1.223 | 53.4 / 55.2 / 91.6 |
| cap_tail27 | cap_tail22 with a switch of twice the width (W 2, L 0.5) | the ss_cold decision, by a lower drop across the switch at vcm 0.81 V | lower switch drop at vcm 0.81 V | 5.93 | 0.866 / 1.439 / 0.690 | 36.6 / 37.7 / 53.9 |
| cap_tail28 | cap_tail22 with a tail capacitor of 160 um2 | the ss_cold decision, by a smaller rise of ct at vcm 0.81 V | smaller ct rise at vcm 0.81 V | failed | 1.151 / 1.789 / 0.943 | 42.7 / 44.2 / 65.1 |
| cap_tail29 | cap_tail27 with twice the latch tail (Mtail2 W 8) | both latch terms by a faster latch, within the current that the stronger switch saved at ff_hot | faster latch within the current saved | 5.14 | 0.796 / 1.315 / 0.638 | 38.7 / 43.5 / 56.9 |
| cap_tail30 | cap_tail29 with a switch of W 1.5 | the gain at vcm 1.8 V that the switch of W 2 lost, at some ss_cold decision time | not written | 4.47 | 0.898 / 1.468 / 0.726 | 40.9 / 47.3 / 60.9 |
| cap_tail31 | cap_tail29 with M9/M10 of W 3 | the M5/M6 term by a higher gm of M9/M10, and the M9/M10 term by area | not written | 4.31 | 0.879 / 1.496 / 0.704 | 40.6 / 49.2 / 61.6 |
| cap_tail32 | cap_tail29 with a tail capacitor of 40 um2 | less charge per cycle at ff_hot, paid from the ss_cold slack | less charge per cycle | 4.97 | 0.913 / 1.761 / 0.708 | 37.0 / 52.8 / 55.5 |
| cap_tail33 | cap_tail29 with a tail capacitor of 60 um2 | the middle point between cap_tail29 and cap_tail32 | not written | 5.10 | 0.829 / 1.435 / 0.659 | 38.0 / 45.9 / 56.2 |
| cap_tail34 | cap_tail29 with a pair of W 24 (L 0.35) | the pair term by area, paid from the ss_cold slack | pair term 2.1 mV | 4.55 | 0.844 / 1.390 / 0.682 | 42.3 / 46.5 / 64.1 |
| cap_tail35 | cap_tail29 with M5/M6 of twice the length (W 4, L 0.3) | the M5/M6 term, paid from the ss_cold slack | not written | 6.09 | 1.045 / 3.011 / 0.780 | 37.3 / 36.3 / 54.6 |
| cap_tail36 | cap_tail29 with M5/M6 at W 6, L 0.2 | the M5/M6 term by twice the area at nearly the same W/L | not written | 5.45 | 0.818 / 1.406 / 0.648 | 38.9 / 42.1 / 56.4 |
| cap_tail37 | cap_tail34 with a latch tail of W 6 | the current that the pair of W 24 added at ff_hot | pay for the pair of W 24 | 4.73 | 0.871 / 1.437 / 0.703 | 41.3 / 44.0 / 62.6 |
| cap_tail38 | cap_tail37 with the PMOS of the first output inverters at W 0.42 | the current at ff_hot, by less crowbar current and less load on lp/ln | less crowbar current in the first inverters | 4.67 | 0.862 / 1.426 / 0.695 | 41.0 / 43.8 / 62.1 |
| cap_tail39 | cap_tail29 with the PMOS of the first output inverters at W 0.42 | the current at ff_hot, by less crowbar current and less load on lp/ln | not written | 5.10 | 0.787 / 1.305 / 0.630 | 38.4 / 43.4 / 56.5 |
| ref29_nocap | control of cap_tail29: the same latch and tail device sizes, with the tail device to vss and no tail capacitor | what the tail capacitor itself adds to cap_tail29 | not written | 5.35 | 0.714 / 1.071 / 0.581 | 41.5 / 39.1 / 60.8 |
| ref29_nocap_w1 | control of cap_tail29 with the committed tail device (W 1, L 0.5) to vss and no tail capacitor | what the tail capacitor itself adds to cap_tail29, at the committed tail strength | not written | 3.91 | 0.997 / 1.494 / 0.824 | 48.0 / 49.8 / 71.9 |
| cap_tail40 | cap_tail39 with a switch of W 1.75 | some of the gain at vcm 1.8 V that the switch of W 2 gives up, from the ss_cold slack and the current that cap_tail39 saved | use the ss_cold slack of cap_tail39 | 4.75 | 0.831 / 1.369 / 0.669 | 39.3 / 44.9 / 58.2 |
| cap_tail41 | cap_tail40 with a short switch, W 0.84, L 0.15 | a switch of low resistance at the small currents of vcm 0.81 V that saturates, through velocity saturation, at a lower current near VDD | low resistance at the small currents of vcm 0.81 V, and a saturation current (velocity saturation) that limits the pair near VDD | 4.50 | 0.799 / 1.381 / 0.592 | 38.9 / 45.0 / 56.0 |
| cap_tail42 | cap_tail40 with a short switch of minimum width, W 0.42, L 0.15 | as cap_tail41, at half the saturation current | as cap_tail41 at half the saturation current | 3.52 | 1.119 / 1.931 / 0.835 | 46.8 / 58.5 / 68.8 |
| cap_tail43 | cap_tail41 with a short switch of W 0.63 | the middle point between cap_tail41 and cap_tail42 | between cap_tail41 and cap_tail42 | 4.10 | 0.888 / 1.508 / 0.669 | 41.2 / 48.2 / 60.2 |
| cap_tail44 | cap_tail41 with the switch at W 0.84, L 0.2 | a little less saturation current than cap_tail41, for gain at vcm 1.8 V | a little less saturation current than cap_tail41 | 4.38 | 0.853 / 1.436 / 0.649 | 39.9 / 46.4 / 58.0 |
| cap_tail45 | cap_tail41 with a pair of W 24 (L 0.35) | the pair term, from the current that the short switch saved | pair term 2.1 mV within the current the short switch saved | 4.02 | 0.853 / 1.475 / 0.635 | 42.8 / 48.4 / 63.2 |
| cap_tail46 | cap_tail41 with a pair of L 0.5 (W 18) | the pair term by area at the same drain width | pair term 2.0 mV at the same drain width | 4.59 | 0.863 / 1.496 / 0.644 | 42.4 / 48.3 / 63.1 |
| cap_tail47 | cap_tail45 with a latch tail of W 6 | the current at ff_hot that the pair of W 24 added | pay for the pair of W 24 | 4.17 | 0.880 / 1.523 / 0.654 | 41.7 / 45.7 / 61.8 |
| m910_big | M9 and M10 at four times the gate area, same W/L | the M9/M10 mismatch term, with the release point kept | about 5.5 mV, slightly slower | 4.23 | 1.088 / 1.690 / 0.877 | 44.6 / 43.2 / 63.7 |
| tail2_weak | latch tail Mtail2 at half width | a later release (M9/M10 must fall further before the weaker latch tail wins) and less crowbar current | some gain, less current | 7.79 | 1.057 / 1.583 / 0.860 | 38.5 / 32.4 / 56.3 |
| m910_w4 | M9 and M10 four times as wide at minimum length | the M9/M10 mismatch term and, through a larger gm9, the M5/M6 term | lower than m910_big | 4.00 | 1.245 / 1.870 / 1.032 | 48.1 / 48.3 / 77.1 |
| lvt_pair | low-threshold input pair | more pair current at low vcm, where the decision is slowest (ss_cold, vcm 0.81 V), to pay for a larger M9/M10 | faster, offset unchanged | 4.95 | 0.765 / 1.036 / 0.650 | 40.3 / 31.7 / 61.0 |
| lvt_m910 | low-threshold input pair with M9 and M10 at four times the gate area | the M9/M10 term, with the lvt pair paying for the slower low-vcm decision | about 3 mV | 2.38 | 0.878 / 1.199 / 0.744 | 43.7 / 35.8 / 65.7 |
| lvt_m910_t1long | lvt_m910 with a longer clocked tail Mtail1 | less pair current at high vcm, so a higher gm/ID and more gain at vcm 1.8 V | lower offset, slower | 2.25 | 1.087 / 1.443 / 0.951 | 47.7 / 40.1 / 73.8 |
| lvt_m910_slowclkb | lvt_m910 with a weak clock inverter pull-down M20, so clkb falls slowly | a latch tail that turns on slowly: less crowbar current through M9/M10 while Di falls | less current, same offset | 11.33 | 0.953 / 2.054 / 0.801 | 38.0 / 29.6 / 58.6 |
| lvt_m910_m56w2 | lvt_m910 with the latch pmos M5 and M6 at half width | less crowbar current, and a smaller gm5/gm9 for the M5/M6 term | less current, lower offset | 2.75 | 0.986 / 1.381 / 0.832 | 42.2 / 34.1 / 64.4 |
| lvt_m910_t2w2 | lvt_m910 with the latch tail Mtail2 at half width | less crowbar current through M9/M10 while Di falls | less current | 2.98 | 1.001 / 1.400 / 0.839 | 40.9 / 32.1 / 62.2 |
| lvt_m910_m20min | lvt_m910 with the clock inverter pull-down M20 at minimum width | a latch tail that turns on a little later than in lvt_m910, far less so than in lvt_m910_slowclkb, for less crowbar current | less current, same offset | 2.52 | 0.880 / 1.201 / 0.746 | 40.3 / 32.4 / 62.2 |
| lvt_m910_pair12 | lvt_m910 with the input pair at two thirds of its width | less inversion charge of the pair, which the reset draws back from the supply (ff_hot, vcm 1.98 V), at some cost in the pair term | less current, larger pair term | 2.79 | 0.834 / 1.154 / 0.699 | 38.4 / 32.9 / 55.7 |
| lvt_m910_m20l2 | lvt_m910 with the clock inverter pull-down M20 at minimum width and L 0.2 | a latch tail that turns on later than in lvt_m910_m20min, for less crowbar current | less current than m20min | 2.68 | 0.882 / 1.205 / 0.747 | 39.9 / 32.3 / 61.5 |
| lvt_m910_t1w2 | lvt_m910 with the clocked tail Mtail1 at twice the width | a faster Di fall at high vcm, so a shorter crowbar, to free supply current for a larger pair | less current, more offset | 3.14 | 0.671 / 1.166 / 0.545 | 40.1 / 31.3 / 58.5 |
| lvt_m910_outs | lvt_m910 with the second output inverter pmos M13 and M17 at half width | less charge in the output stage, paid from the decision time margin | less current, same offset | 2.38 | 0.926 / 1.278 / 0.781 | 43.2 / 35.4 / 64.5 |
| bias_lvt | bias_tail with the lvt input pair and M9/M10 at four times the gate area | the pair current source of bias_tail on top of lvt_m910: more gm/ID at vcm 1.8 V for the latch terms, with the lvt pair giving the current source headroom at ss_cold | lower offset, more current | 2.24 | 1.107 / 1.529 / 0.891 | 53.2 / 43.1 / 83.1 |
| bias_lvt_half | bias_lvt with the bias current halved by a longer Mbp | a lower pair current in weak inversion for gm/ID, and less static bias current in the supply row | lower offset | 2.22 | 1.769 / 2.428 / 1.399 | 59.3 / 54.2 / 101.4 |
| lvt_m9l6 | lvt input pair with M9 and M10 at W 1, L 0.6 (gate area of lvt_m910, a quarter of its W/L) | an earlier latch commit, near the peak of the Di difference at vcm 1.8 V, with the M9/M10 mismatch of lvt_m910 | lower than lvt_m910 | 7.74 | 0.777 / 1.117 / 0.599 | 40.5 / 31.6 / 57.7 |
| lvt_m9l4 | lvt input pair with M9 and M10 at W 1.5, L 0.4 | between lvt_m910 and lvt_m9l6 in latch commit time | between | 2.87 | 0.823 / 1.132 / 0.681 | 42.3 / 34.1 / 61.3 |
| lean | lvt_m910 with the output pmos M13/M17 at half width and the clock pull-down M20 at minimum width | the supply row of lvt_m910 back under 60 uA at ff_hot, with its offset | 61 uA, 2.5 mV | 2.51 | 0.928 / 1.280 / 0.783 | 39.8 / 31.9 / 61.0 |
| lean_t2w3 | lean with the latch tail Mtail2 at W 3 | further supply current from the crowbar, at a small cost in latch commit speed | 60 uA | 2.73 | 0.971 / 1.349 / 0.818 | 39.1 / 31.0 / 60.1 |
| lean_m9w3 | lean with M9 and M10 at W 3, L 0.35 | the M9/M10 and M5/M6 terms (larger area and gm9), to see what a larger M9/M10 costs in supply current | lower offset, more current | 2.27 | 1.044 / 1.429 / 0.890 | 42.9 / 35.6 / 67.2 |
| lean_pair15 | lean with the input pair at W 15 | supply current from the inversion charge of the pair, at a small cost in the pair term | less current | 2.76 | 0.906 / 1.373 / 0.759 | 37.1 / 30.5 / 56.0 |
| di_tail | latch tail as two pmos in parallel with their gates at dip and din, in place of Mtail2 and the clock inverter | a latch tail that turns on by itself once Di has fallen by about one pmos threshold, at every vcm, so no crowbar before that and no clkb charge | less current, later release | failed | 1.417 / failed / 1.096 | 34.2 / 23.9 / 56.2 |
| di_tail_w4 | di_tail with each Di-gated latch tail pmos at W 4 | a faster latch commit than di_tail once the tail turns on | as di_tail, faster | failed | 1.270 / failed / 0.958 | 35.3 / 24.7 / 60.8 |
| di_tail_mix | lean with Mtail2 at W 1, helped by two Di-gated latch tail pmos of W 2 | a small latch tail current from the clock edge, so the latch sees the Di peak, and a larger one once Di has fallen, for less crowbar charge | less current, same offset | 6.88 | 1.139 / 1.684 / 0.912 | 38.4 / 28.9 / 62.8 |
| di_tail_mix2 | di_tail_mix with Mtail2 at W 2 | as di_tail_mix, with more latch tail current at the Di peak | as di_tail_mix | 3.33 | 1.048 / 1.499 / 0.859 | 39.6 / 30.7 / 64.9 |
| lean_small | lean with the first output inverters M11/M12 and M15/M16 at W 0.5 and the clock inverter pmos M19 at W 1 | less load on lp/ln and clkb, for supply current and a faster latch commit | less current, faster commit | 2.44 | 0.962 / 1.327 / 0.806 | 39.3 / 31.6 / 60.0 |
| lean_small_p17 | lean_small with the input pair at W 17 | the supply row under 60 uA at ff_hot with the least loss in the pair term | under 60 uA | 2.48 | 0.954 / 1.320 / 0.799 | 38.4 / 31.1 / 58.3 |
| trim | lean_small_p17 with two fingers on M5-M10 (half the drain area on lp/ln) and the output nmos M14/M18 at W 0.5 | less capacitance on lp/ln and xp/xn, for supply current and a faster latch commit | less current | 2.46 | 0.931 / 1.278 / 0.787 | 37.9 / 30.6 / 57.7 |
| trim_p18 | trim with the input pair at W 18 | the pair term of lvt_m910, if trim leaves room in the supply row | within 60 uA | 2.41 | 0.939 / 1.285 / 0.795 | 38.8 / 31.0 / 59.3 |
| reg_t1w2 | m910_big (regular input pair) with the clocked tail Mtail1 at W 2 | the ss_cold decision time of m910_big (vcm 0.81 V, tail in deep triode) without the lvt pair, whose own mismatch proved large on 40 seeds | faster, some gain lost | 6.10 | 0.788 / 1.216 / 0.629 | 40.3 / 35.8 / 57.3 |
| reg_t1w2_trim | reg_t1w2 with the load trims of trim (output inverters, M19, M20, two fingers on M5-M10) | the supply row of reg_t1w2 | as reg_t1w2, less current | 12.64 | 0.852 / failed / 0.682 | 36.4 / 31.0 / 52.1 |
| reg_pair27 | m910_big with the regular input pair at W 27, L 0.25 (gate area about that of the committed pair) | twice the W/L of the pair: more weak-inversion current at ss_cold (vcm 0.81 V) and more gm/ID at vcm 1.8 V, for the same inversion charge | faster, lower offset | 3.77 | 1.155 / 1.787 / 0.928 | 48.4 / 46.6 / 69.0 |
| reg_pair36 | m910_big with the regular input pair at W 36, L 0.2 | as reg_pair27, further | as reg_pair27 | 3.96 | 1.180 / 1.808 / 0.956 | 52.5 / 48.9 / 75.1 |
| reg_t2w8 | m910_big with the latch tail Mtail2 at W 8 | an earlier release at ss_cold (the latch tail overcomes M9/M10 at a higher Di) for the decision time, and an earlier commit near the Di peak at vcm 1.8 V | faster, offset kept | 4.20 | 0.988 / 1.544 / 0.787 | 47.8 / 49.7 / 67.3 |
| reg_t1w15 | m910_big with the clocked tail Mtail1 at W 1.5 | between m910_big and reg_t1w2: the ss_cold decision time under 1.5 ns with less loss of gain at vcm 1.8 V | between m910_big and reg_t1w2 | 5.06 | 0.887 / 1.373 / 0.716 | 41.6 / 38.3 / 59.3 |
| reg_t1w12_lite | m910_big with Mtail1 at W 1.2 and lighter loads on lp/ln and the outputs (M11/M12/M15/M16 W 0.5, two fingers on M5-M10, M14/M18 W 0.5, M19 W 1) | the ss_cold decision time and the supply row of m910_big at the least loss of gain; the clock pull-down M20 is kept, since a later latch tail cost offset | about 3.6 mV, 1.5 ns | 4.38 | 1.008 / 1.558 / 0.817 | 42.0 / 39.8 / 59.7 |
| reg_t1w15_lite | reg_t1w15 with the lighter loads of reg_t1w12_lite | margin in the supply row and the decision time of reg_t1w15 | about 4 mV | 4.84 | 0.907 / 1.390 / 0.735 | 40.6 / 37.2 / 57.5 |
| reg_t1w13_lite | reg_t1w12_lite with Mtail1 at W 1.3 | the ss_cold decision time just under 1.5 ns with the most gain left at vcm 1.8 V | 3.7 mV | 4.55 | 0.969 / 1.493 / 0.786 | 41.4 / 38.8 / 58.8 |
| reg_t1w12_t2w6 | reg_t1w12_lite with the latch tail Mtail2 at W 6 | the ss_cold decision time of reg_t1w12_lite through an earlier release, as in reg_t2w8, keeping its offset | faster, offset kept | 4.28 | 0.952 / 1.474 / 0.771 | 43.6 / 43.1 / 61.5 |
| reg_p16_t2w6 | reg_t1w12_t2w6 with the input pair at W 16 | the supply row of reg_t1w12_t2w6 from the inversion charge of the pair, at a small cost in the pair term | under 60 uA, 3.6 mV | 4.50 | 0.936 / 1.457 / 0.756 | 41.8 / 42.1 / 58.5 |
| reg_p16_t1w13_t2w6 | reg_p16_t2w6 with Mtail1 at W 1.3 | margin in the ss_cold decision time and the supply row over reg_p16_t2w6 | 3.7 mV | 4.60 | 0.901 / 1.397 / 0.728 | 41.1 / 40.9 / 57.6 |

The failures of the screen:

- cap_tail, offset at vcm 1.8: 3 of 16 samples failed
- late_latch, decision at tt: wrong decision in 2 cycles
- late_latch, decision at ss_cold: no decision in the cycle with vcm at VDD
- late_latch, offset at vcm 1.8: 14 of 16 samples failed
- cap_tail4, offset at vcm 1.8: 4 of 16 samples failed
- cap_tail5, offset at vcm 1.8: 1 of 16 samples failed
- cap_tail9, decision at tt: wrong decision in 2 cycles
- cap_tail9, decision at ss_cold: no decision in the cycle with vcm at VDD
- cap_tail9, offset at vcm 1.8: 10 of 16 samples failed
- cap_tail10, decision at ss_cold: no decision in the cycle with vcm at VDD
- cap_tail10, offset at vcm 1.8: 7 of 16 samples failed
- cap_tail11, decision at ss_cold: no decision in the cycle with vcm at VDD
- cap_tail11, offset at vcm 1.8: 9 of 16 samples failed
- cap_tail14, offset at vcm 1.8: 2 of 16 samples failed
- cap_tail19, offset at vcm 1.8: 2 of 16 samples failed
- cap_tail28, offset at vcm 1.8: 1 of 16 samples failed
- di_tail, decision at ss_cold: wrong decision in 4 cycles
- di_tail, offset at vcm 1.8: 13 of 16 samples failed
- di_tail_w4, decision at ss_cold: wrong decision in 4 cycles
- di_tail_w4, offset at vcm 1.8: 11 of 16 samples failed
- reg_t1w2_trim, decision at ss_cold: no decision in the cycle with vcm at VDD

## Sign-off

`signoff run signoff/dtc_sky130.toml` at commit 5b29f41 gave the figures below. Its spec check failed the three offset rows and the noise row, which `signoff/pending` lists as open, and met every other row. DRC, LVS and PEX pass, the committed views equal the ones rendered again, and the planted cut of the latch net is caught by LVS. The benches run on the extracted netlist with its resistance and capacitance. The decision and supply figures of the first table are measured with ideal input sources; the section on source resistance gives them with each input through 50 kΩ.

- **Clock edge.** The decision and supply figures are for an ideal clock with 20 ps edges on clk, and the decision time runs from clk rising through VDD/2. A slower edge lengthens the decision. With clk driven by one minimum kit inverter, `sky130_fd_sc_hd__inv_1`, clk rises in 1.09 ns (10% to 90%) at ss_cold, and the decision time at vcm 0.81 V is 1.705 ns, which fails its 1.5 ns row. At tt and ff_hot it stays within both decision rows (1.075 and 0.861 ns, worst of every vcm).
- **Supply current.** The figure is the average current from vdd over 20 cycles, after two settling cycles, with decisions of +10 mV and −10 mV in alternate cycles at the corner's vcm. The charge that the clock driver delivers into clk is not counted: 87, 68 and 111 fC a cycle at tt, ss_cold and ff_hot, which a driver draws from its own supply. The bench prints the clock source's average current as `iclk_ua`. It is near zero (0.03, 0.01 and 0.04 µA), because the ideal source takes the charge back at the falling edge. With decisions of ±1 mV in every cycle, the current at ff_hot, where vcm is VDD, is 60.96 µA, over the 60 µA limit.

The `iclk_ua` figures come from `signoff run signoff/dtc_sky130.toml` at commit 855c85c, whose supply figures equal those of the table. The inverter, clock charge and ±1 mV figures come from scratch runs, not committed, of `decision` and `supply` decks and an extracted netlist identical to those that the same run wrote. For the inverter, the clock source drove the inverter's input in opposite phase, and the inverter, on its own supply at the corner's VDD, drove clk. The clock charge is that of the clock source while clk is high in the third cycle, and the ±1 mV run set the deck's `vstep` to 1 mV.

| Corner | Decision time at vcm (ns) | Decision time at VDD/2 and VDD (ns) | Supply current (µA) | Noise (mV) | Offset without mismatch (mV) |
|---|---|---|---|---|---|
| tt | 0.660 | 0.904 | 41.36 | 0.439 | 0.014 |
| ss_cold | 1.352 | 1.352 | 38.16 | 0.304 | 0.014 |
| ff_hot | 0.565 | 0.743 | 59.09 | 0.613 | 0.014 |

| Figure | Value | Limit |
|---|---|---|
| Decision time through 50 kΩ, worst | 1.423 ns at ss_cold | 1.5 ns |
| Supply current through 50 kΩ, worst | 57.33 µA at ff_hot | 60 µA |
| Area | 385.1 µm² | 600 µm² |
| Kickback, worst | 13.66 mV at ff_hot (12.20 at tt, 7.04 at ss_cold) | 1.76 mV, stretch |
| Offset sigma at vcm 1.35 V, VDD/2 and VDD | 5.67, 5.43, 6.93 mV | 3 mV |

The decision time at ss_cold keeps 10% of its limit and the supply current at ff_hot 1.5%, and both still miss their design targets (1.0 ns and 45 µA). The decision time and supply current rows through the source and the row `offset_systematic` are met at every corner (see the sections on source resistance and offset). The noise row fails at ff_hot, with the channel noise of the latch devices during evaluation counted (see the section on noise). The three offset rows miss their limit, and the kickback stretch row is missed (see the section on kickback). The offset rows, the noise row and the kickback figure are listed in `signoff/pending`.
