# Double-tail comparator on SKY130

The `dtc` cell is a double-tail latched comparator for the 8-bit SAR of llasize. A clocked NMOS preamp integrates the input difference onto Di+ and Di− (nets `dip` and `din`) while the clock is high, and a cross-coupled latch with its own PMOS tail, fed from the inverted clock, regenerates the difference to full swing. Two inverters per side drive the SAR logic load. The clock is low during reset, when both Di nodes are pulled to vdd and both latch nodes to ground, so both outputs rest low and only the winner rises.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | Differential input, common mode from VDD/2 to VDD |
| clk | input | Comparison clock, compare while high |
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

The preamp tail is deliberately weak (W 1 µm at L 0.5 µm). It limits the preamp current when the input common mode is at the top of the range, where a strong tail empties both Di nodes before the latch tail has turned on and the decision is lost. A tail of W 2 µm or 4 µm gave a wrong decision at ss_cold after extraction in a probe run.

The input pair is wide and short. At ss_cold its common mode sits at 0.81 V and the pair runs in weak inversion, so its current, and with it the decision time, scales with W/L. At ff_hot the common mode is at VDD and a wide pair keeps gm/ID, and so the noise, in hand. The short length costs offset, which the offset bench will settle. The wide latch PMOS and the small reset devices were chosen for the decision time at ss_cold after extraction.

The kit file also describes the low-threshold NMOS (`vt = "lvt"` in a sizing file), and the layout draws its marker. A low-threshold pair was tried and passed the decision time with more margin, but its first-order offset was 4.0 mV against the 3 mV limit and its supply current at ff_hot reached 59.8 µA (`signoff run signoff/dtc_sky130.toml` at commit a8f4481), so the standard pair was kept.

## First-order calculation

The sizing comes from the first-order calculation in `llasize/comparator/first_order.py`. It takes the operating point of every device from one `.op` run per corner (gate capacitance at mid-rail, junction and overlap capacitance, drive current at full gate drive, gm and threshold), and then computes each figure from its terms in closed form.

- Supply current is fclk times the charge drawn per cycle: every switched node (Di+ and Di−, one latch node and its inverter chain into cload, clkb) charged to vdd, the latch tail node from about |VTp|, the pair channels and tail node refilled to vcm − VT through the pair, and the latch tail current that runs through M9 or M10 until the preamp lets go.
- Decision time is the clock inverter delay, the preamp integration of Di from vdd plus the reset kick of M3 down to mid-rail at half the tail current, the latch regeneration τ·ln((VDD/2)/ΔV0) with τ = C/(gm5 + gm7), and two inverter delays into their loads.
- Noise is the sum of three input-referred terms: the preamp integration 4kTγ/((gm/ID)·C_Di·ΔV), the Di reset noise 2kT/C_Di and the latch noise 2kT/C_latch, the last two divided by the square of the preamp gain (gm/ID)·ΔV. The channel noise factor γ of the pair comes from the model's `.noise` at 1 GHz with the drain at vdd and the source at the tail voltage. It is 1.5 to 2.1 over the corners, and the value of 1 that the calculation used before left the preamp term low by a factor of 1.4.
- Offset has a term for every matched pair, each referred to the input through the preamp gain when the latch fires. The section on offset below gives the model and its figures.

Run `python3 -m llasize.comparator.first_order` from the project root to repeat it. At commit ca63384 it printed:

| Corner | vdd (V) | Temperature (°C) | vcm (V) | Supply current (µA) | Decision time (ns) | Noise (mV) |
|---|---|---|---|---|---|---|
| tt | 1.8 | 27 | 1.35 | 29.8 | 0.282 | 0.47 |
| ss_cold | 1.62 | −40 | 0.81 | 30.9 | 1.084 | 0.30 |
| ff_hot | 1.98 | 125 | 1.98 | 39.7 | 0.209 | 0.62 |

The first-order noise at ff_hot is above its limit (0.5 mV), while the noise bench measures 0.43 mV on the extracted netlist and 0.50 mV on the schematic (see the section on noise). The preamp gain in the table below is the integration gain to mid-rail that the decision time and noise terms use. It is about twice the gain that sets the offset, which is taken where the latch fires (see the section on offset).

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

`signoff sim signoff/dtc_sky130.toml BENCH --schematic --corner CORNER` at commit 7f7db61 gives:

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

The bench uses reltol 1e-5 with KLU and a largest step of 500 ps, the cheapest setting that gives the tight runs' figure. In `tests/test_offset.py`, `test_solver_against_a_tighter_run_at_vcm_vdd` repeats the comparison on the schematic at vcm = VDD, sample seed 3, against reltol 1e-6 and a 5 ps step, and requires agreement within 0.1 mV. `test_default_reltol_flips_more_than_once_at_vcm_vdd` runs the same sample at reltol 1e-3 and requires the staircase to fail with more than one flip, as it does on the extracted netlist.

### Figures

`signoff run signoff/dtc_sky130.toml` at commit 4637be7 measured the offset on the extracted netlist at tt, over 40 mismatch samples (seeds 1 to 40). `signoff sim signoff/dtc_sky130.toml offset --schematic` at the same commit gave the schematic column, and `python3 -m llasize.comparator.first_order --corner tt --offset --vcm VCM` at commit 759e50f the first-order column. The own rows `offset_sigma_vdd_half` and `offset_sigma_vdd` hold the ends of the input range to the same 3 mV.

| Row | vcm (V) | Sigma, extracted (mV) | Sigma, schematic (mV) | Mean, extracted (mV) | First order (mV) | Limit (mV) |
|---|---|---|---|---|---|---|
| offset_sigma | 1.35 | 4.78 | 4.51 | 1.11 | 4.98 | 3 |
| offset_sigma_vdd_half | 0.9 | 4.54 | 4.25 | 1.02 | 4.37 | 3 |
| offset_sigma_vdd | 1.8 | 6.02 | 5.44 | 1.20 | 5.27 | 3 |

All three rows miss the limit by a factor of 1.5 to 2, and the offset is largest at VDD. `python3 -m llasize.comparator.offset_report build/signoff/dtc_sky130/spec/offset --png doc/dtc_sky130_offset.png` wrote the sigma, mean and extremes and the histogram of the 40 offsets at vcm 1.35 V.

![Offset histogram](dtc_sky130_offset.png)

The figures above belong to the layout at 4637be7. The compact floorplan at 21dedff gave 5.23, 5.01 and 6.35 mV in the same rows, although its Di and latch wiring is within 2% of the old. The kit's mismatch models draw per device instance in the order that ngspice reads the netlist, and a new layout makes Magic write its devices in another order, so the same 40 seeds give other samples. `python3 -m llasize.comparator.sample_order --netlist build/signoff/dtc_sky130/netlists/dtc.spice --jobs 6` at commit f374a3d, on the netlist that `signoff run` extracted at 21dedff, gave 5.233 mV with the devices in their own order, as `signoff run` does, and 6.126 mV with the same devices in reverse order. So a sigma from 40 samples moves by about 15% between layouts with no change in the circuit, close to the standard error of a sigma from 40 samples (11%). The offset without mismatch is 0.334 mV on that netlist. With the rails balanced (see the section on balance), `signoff run` at commit a95d4dd gave 5.24, 5.03 and 6.36 mV in the three rows.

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

1. Without noise, two decisions at −8 and +8 mV and ten bisections find the flip to 0.016 mV. One decision at 1 mV beyond the flip gives the decision time and samples Di+ every 25 ps.
2. The impulse sensitivity of the decision is measured by bisection (eight steps over ±3 mV, 0.023 mV each) of the static input that cancels each of these, all on the same grid as a search with nothing injected:
   - a differential pulse of 5 mV in each tile of the evaluation, one twentieth of the decision time long, from one tile before the clock edge until three tiles in a row after the peak move the flip by less than two steps;
   - a charge of 0.1 fC into Di+ just after the clock edge;
   - a charge of 0.1 fC into lp at seven times from 0.15 to 0.75 of the decision time.
3. The shifts of the tiles, over the pulse amplitude, are the decision kernel. They must add up to between 0.8 and 1.2 of a static input. A pulse on inp must lower the flip, a charge into Di+ must raise it and a charge into lp must lower it, or the run fails as a swapped sense.
4. `.noise` with the clock high and both Di nodes forced to the value that Di+ has at the kernel's centroid gives the input-referred density of the preamp. Its mean over the band above fclk/2, weighted by the kernel's |H(f)|², sizes the input noise.
5. The admittance at 10 GHz with the clock low gives the capacitance of Di+ and of lp in reset, and the reset and latch noise are kT/C of those. In a probe on the schematic at ff_hot, `.noise` integrated to 10 THz gave about 3.5 times kT/C at Di in reset, most of it from a floor of the kit's models above 100 GHz that no decision can follow, so the bench takes kT/C.
6. The S-curve runs in one transient: a noise-off pass over seven levels, which must step cleanly from outn to outp, and then the noisy decisions, the levels taken in turn. The levels lie at the flip ±1.5 times the static case's sigma. The input noise is a PWL source with one sample every 20 ps, random only from the first tile to two tiles past the last tile that moves the flip. Charges of 10 ps go into Di+ and Di− just after each edge and into lp and ln at the time when a latch charge moves the flip most, each with a sigma of sqrt(kT·C). Every source comes from a generator with a fixed seed (20261225), so a rerun gives the same decisions.
7. A maximum-likelihood error-function fit gives `vn_mv` and its standard error `vn_error_mv`. A curve that never crosses 50%, a fit that does not converge and an S-curve cycle that decides neither way each fail the run. Inside a bisection, a cycle that decides neither way lies on the flip itself, where the latch has not left its balance point by the read, so it counts as outp winning, which moves the flip by less than one step, and the run prints a note and `metastable_count`. A decision at either end of a search span must still go one way. With the balanced layout of commit 406e46e one latch-charge bisection at ss_cold landed on such a point (both outputs below 0.3 mV at the read), which failed the run before this rule. So does an S-curve that differs from the static case below by more than a factor of 1.5, after the figures are printed.

The bench prints, besides the figure:

| Figure | Meaning |
|---|---|
| `vn_error_mv` | standard error of the fitted sigma |
| `vn_static_mv`, `vn_ratio` | the static case and the S-curve over it |
| `vn_input_mv`, `vn_reset_mv`, `vn_latch_mv` | the static case's three terms |
| `density_nv` | weighted input-referred density of the preamp (nV/√Hz) |
| `window_ps` | length of an ideal integrator with the kernel's area and energy |
| `gain_reset`, `gain_latch` | Di step, or lp step, over the input that cancels it |
| `cdi_ff`, `clp_ff`, `latch_ps`, `kernel_area`, `decisions_count` | capacitances in reset, time of the latch charge after the edge, sum of the kernel, noisy decisions |

`python3 -m llasize.comparator.noise --corner CORNER` runs the same steps outside `signoff`, on the schematic or on a netlist given with `--netlist`, and `--sources reset,latch` injects a subset of the sources.

### Static case

The static case is the bench's second simulation. It adds the three terms as variances:

- the input noise, half the density times the integral of the squared kernel, which is the density over twice the window;
- the Di reset noise, 2kT/C_Di over the square of the Di gain;
- the latch noise, 2kT/C_lp over the square of the latch gain.

The window and both gains come from the impulse sensitivity alone, never from the S-curve. The density from `.noise` enters both the static case and the S-curve's input source, so an error in it would move both alike.

`tests/test_noise.py` runs the comparison on the schematic at ff_hot with 60 decisions per level. `test_scurve_against_the_static_case_at_ff_hot` requires the S-curve to lie within a factor of 1.5 of the static case, and the static case to equal a hand calculation of its three terms from the printed density, window, capacitances and gains within 1%. In `test_reset_and_latch_noise_against_their_gains`, an S-curve of the reset and latch sources alone must agree with their two static terms within 1.5, and must miss them when both gains are doubled. That shows that the gains, and not the input term alone, are held to the transient.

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

`tests/test_noise.py::test_scurve_solver_against_a_tighter_run` repeats the comparison on the schematic at ff_hot with 140 decisions and allows at most three to differ.

### Figures

`signoff run signoff/dtc_sky130.toml` at commit ca63384 measured the noise on the extracted netlist, and `signoff sim signoff/dtc_sky130.toml noise --schematic` at the same commit on the schematic. `python3 -m llasize.comparator.noise_report --png doc/dtc_sky130_noise.png` wrote the tables and the plot from the run folders.

| Corner | S-curve sigma (mV) | Static case (mV) | Ratio | Input / reset / latch (mV) | Density (nV/√Hz) | Window (ps) | Gain, Di / latch | Decisions |
|---|---|---|---|---|---|---|---|---|
| tt | 0.338 ± 0.028 | 0.345 | 0.98 | 0.341 / 0.050 / 0.027 | 7.68 | 239 | 14.9 / 37.5 | 420 |
| ss_cold | 0.276 ± 0.024 | 0.264 | 1.05 | 0.261 / 0.040 / 0.012 | 10.31 | 750 | 16.1 / 74.0 | 420 |
| ff_hot | 0.432 ± 0.023 | 0.451 | 0.96 | 0.442 / 0.071 / 0.052 | 8.65 | 180 | 12.2 / 22.1 | 1050 |

On the schematic:

| Corner | S-curve sigma (mV) | Static case (mV) | Ratio | Input / reset / latch (mV) | Density (nV/√Hz) | Window (ps) | Gain, Di / latch |
|---|---|---|---|---|---|---|---|
| tt | 0.393 ± 0.033 | 0.408 | 0.96 | 0.397 / 0.080 / 0.042 | 7.26 | 151 | 11.1 / 23.2 |
| ss_cold | 0.318 ± 0.026 | 0.331 | 0.96 | 0.325 / 0.061 / 0.021 | 9.80 | 421 | 12.6 / 40.1 |
| ff_hot | 0.499 ± 0.026 | 0.523 | 0.95 | 0.506 / 0.112 / 0.068 | 8.19 | 117 | 9.5 / 16.1 |

At ff_hot, the worst corner, a hand calculation from the printed figures repeats the static case. The input term is (8.65 nV/√Hz)² × 0.970² / (2 × 180 ps), 0.442 mV. The reset term is 2kT / (14.58 fF × 12.2²), 0.071 mV, and the latch term 2kT / (8.39 fF × 22.1²), 0.052 mV, with kT at 125 °C. Together they give 0.451 mV, and the S-curve gives 0.432 ± 0.023 mV.

The noise row (0.5 mV) is met at every corner on the extracted netlist, by 14% at ff_hot, where the fit's own error is 5%. The preamp's thermal noise sets it. The schematic meets the row at ff_hot only by the fit's error, and its static case is above it. The extracted wiring adds about 5 fF to each Di node (14.6 against 9.8 fF in reset at ff_hot), which lengthens the integration from 117 to 180 ps and lowers the noise. A floorplan that shortens the Di wiring, or a resize that raises the preamp current, gives back that margin, so the noise bench must be rerun with either.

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
| Noise at three corners, 60 decisions per level at tt and ss_cold, 150 at ff_hot | extracted (rc) | `signoff run` in CI | about 16 minutes (tt 3.7, ss_cold 5.0, ff_hot 7.4 minutes of wall time in `.ci/run` held to two cores at commit 460edfa) |
| S-curve and static case at ff_hot, the reset and latch S-curve, the solver comparison | schematic | unit tests in CI | about 2 minutes |
| First-order terms against the bench at three corners | schematic | unit tests in CI | about 2.5 minutes |
| Solver comparison on the extracted netlist | extracted (rc) | `python3 -m llasize.comparator.noise_solver`, outside CI | about 15 minutes |

The decision count is set from the fit's error. With 60 decisions per level the error is 8% to 9% of sigma, and with 150 it is 5%. ff_hot, with 14% of margin, runs 150 per level, and tt and ss_cold, with 32% and 45%, run 60. The counts are given on the bench's command line in `signoff/dtc_sky130.toml`.

## Kickback

The `kickback` bench feeds inp from the ladder's output resistance and inn through the matching resistor. The ladder is not sized yet, so its unit is a stand-in of the kit's high-sheet poly resistor (`sky130_fd_pr__res_xhigh_po_0p69`, L 15.855 µm, 50 kΩ at tt), given in the kit file. inp sees two arms of two units in parallel, as the R-2R network presents its output, and inn one unit. The differential input is +1 mV in cycles 0 and 1, −1 mV in cycles 2 and 3 and +1 mV in cycle 4, so that each polarity is measured after a cycle of the same and of the other polarity. The figure `vkick_mv` is the largest change of v(inp) − v(inn) from its value at the rising clock edge, over the clock-high phase of cycles 1 to 4. The bench uses reltol 1e-5 and a largest step of 5 ps.

`signoff run signoff/dtc_sky130.toml` at commit ca63384 measured the kickback on the extracted netlist, and `signoff sim signoff/dtc_sky130.toml kickback --schematic` at the same commit on the schematic.

| Corner | Extracted (mV) | Schematic (mV) | Stretch limit (mV) |
|---|---|---|---|
| tt | 7.97 | 8.28 | 1.76 |
| ss_cold | 3.36 | 4.09 | 1.76 |
| ff_hot | 11.88 | 12.68 | 1.76 |

The stretch row is missed by a factor of 2 to 7, and `llasize:stretch:dtc_sky130:kickback` holds the best figure. When the tail pulls the pair's sources down at the clock edge, the pair's gate capacitance pulls both inputs down with it. A probe run with an ideal 50 kΩ resistor on each side showed both inputs falling by almost 0.9 V at ff_hot with vcm at VDD, and recovering only partly in the 5 ns of reset. The two source networks carry unequal poly capacitance, so part of that common-mode kick appears across the inputs. A sampling capacitor at the comparator's input, or a ladder of lower resistance, would cut it.

`tests/test_kickback.py` checks the bench in two ways. On a stand-in comparator (`tests/cases/kickback_dtc.spice`) with 10 fF from clk to inp and 1 pF on each input, the bench must give vdd × 10/1000, 18.0 mV at tt, within 3%, and it gives 17.97 mV. At ff_hot, where the kick is largest, the schematic must agree within 2% with a run at reltol 1e-6 and 1 ps steps. ngspice on copies of the ff_hot deck of that sign-off run, with the solver lines changed, gave 11.881 mV at the bench's settings, 11.877 mV at reltol 1e-6 with 1 ps steps and 11.891 mV at reltol 1e-3 with 50 ps steps.

## Layout

`make layout KIT=sky130 BLOCK=dtc` draws every device with Magic's generators and places and wires them with `llasize/layout/place.py` into `build/dtc_sky130/dtc.gds`. The two halves of the comparator are mirror images about the cell's vertical centre line, with the p-side devices (M1, M3, M5, M7, M9, M11 to M14) on the left and their partners on the right. The input pair is a cross-coupled quad of two rows (A B and B A) with a dummy at each row end, and the preamp tail and the latch tail are common-centroid rows with end dummies on the centre line. Each row has its gate tracks on metal 2 on one side and its source and drain tracks on the other. A unit of an even number of fingers is drawn with its sources at both ends and its drains inside, so that the drains of two matched halves never face each other across the centre line. Nets that join rows run on metal 3 spines, and nets that cross the centre line do so on metal 4 bridges, nested with their partners' bridges in a channel between two rows with a grounded or supplied shield at each end. One p-tap ring surrounds the NMOS devices, and the PMOS devices sit in one n-well inside an n-tap ring on vdd. `make picture` draws the picture below from the built GDS with KLayout and the kit's layer colours.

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

## Sign-off

`signoff run signoff/dtc_sky130.toml` at commit a95d4dd ends in SIGNOFF OPEN. DRC, LVS and PEX pass, the committed views equal the ones rendered again, and the planted cut of the latch net is caught by LVS. The decision and supply benches run on the extracted netlist with its resistance and capacitance. The table gives each figure beside, in brackets, the one of commit 21dedff, whose layout had its vdd and vss ports off the centre line (see the section on balance).

| Corner | Decision time at vcm (ns) | Decision time at VDD/2 and VDD (ns) | Supply current (µA) | Noise (mV) | Offset without mismatch (mV) |
|---|---|---|---|---|---|
| tt | 0.653 (0.677) | 0.896 (0.920) | 40.90 (40.87) | 0.368 (0.352) | 0.014 |
| ss_cold | 1.344 (1.365) | 1.344 (1.365) | 37.75 (37.81) | 0.268 (0.288) | 0.014 |
| ff_hot | 0.559 (0.609) | 0.737 (0.758) | 58.53 (58.47) | 0.430 (0.427) | 0.014 |

| Figure | Value | Limit |
|---|---|---|
| Area | 356.5 µm² (356.5) | 600 µm² |
| Kickback at ff_hot | 12.27 mV (12.26) | 1.76 mV, stretch |
| Offset sigma at vcm 1.35 V, VDD/2 and VDD | 5.24, 5.03, 6.36 mV (5.23, 5.01, 6.35) | 3 mV |

The balanced rails made the comparator 21 to 50 ps faster at every corner, because the layout's own offset no longer works against the 1 mV overdrive in the slower polarity. The decision time at ss_cold keeps 10% of its limit and the supply current at ff_hot 2.5%, and both still miss their design targets (1.0 ns and 45 µA). The offset sigmas moved by less than 0.5%, since the offset without mismatch (0.3 to 0.4 mV at tt before) is small beside them.

The noise row and the row `offset_systematic` are met at every corner (see the sections on noise and offset), and the kickback stretch row is missed (see the section on kickback). The three offset rows miss their limit. The offset rows and the kickback figure are listed in `signoff/pending`.
