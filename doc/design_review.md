# Design review findings

This table follows the findings of the design review of the architecture (R1 to R12), the cases of the second review of the plan, and the findings of the review of the offset and noise work (R13 to R17 and the review of the offset bench), and R18 to R22 of the review of the layout balance, characterisation and offset variants with the layout-balance finding, and the lesser notes of the first review. Each row names the test or run that covers the finding in the project, or says plainly that its part is not built yet and which row of `signoff/pending` holds it.

## Findings R1 to R12

| Id | Finding | Covered by | State |
|---|---|---|---|
| R1 | xschem's export writes a commented top cell and absolute paths | `tests/test_render.py` renders the views from two project copies and two working folders and compares every file; the netlist is exported with `top_is_subckt`; `[[rebuilt]]` in `signoff/dtc_sky130.toml` holds the committed views to the ones that CI renders into `build/designs/` | covered for the SKY130 comparator |
| R2 | SG13G2 rppd needs every OSDI file of the kit | `tests/test_spice.py` checks that the SG13G2 `.spiceinit` loads every OSDI file and runs one rppd and MOS deck; `tests/test_characterise_sim.py::test_rppd_against_its_sheet_resistance` runs one rppd deck of the characterisation's own runner and holds R to the sheet resistance of the kit's typical section times L/W within 5%, and the rppd Pelgrom table of `data/sg13g2/` is measured with the same runner | covered |
| R3 | Magic's generators differ from the plan | every generator call passes `guard 0` from the kit file, and DRC and LVS of the SKY130 comparator pass in `signoff run`; the resistor generators are not used yet (`ladder_sky130:*`, `ladder_sg13g2:*`) | partly covered |
| R4 | A ladder sized from INL alone fails DNL | not built yet (`ladder_sky130:*`, `ladder_sg13g2:*`) | open |
| R5 | The decision bench waited for a crossing that never happens | the `decision` bench times the expected output in each polarity, and a losing output above VDD/2 at any time while the clock is high fails the run; `tests/test_benches.py` runs it with the inputs swapped, with a stand-in whose losing output glitches to 0.52 and 1.0 of VDD (fails) and to 0.48 of VDD (passes), and with unequal polarity delays in both orders; `signoff run` runs it at the three corners on the extracted netlist | covered |
| R6 | The sizer never saw the extreme corners | the first-order estimates in `llasize/comparator/first_order.py` are taken at every locked corner with its process, supply, temperature and vcm, and the decision bench also runs vcm at VDD/2 and VDD of each corner; the gm/ID and on-resistance tables of `data/sky130/` and `data/sg13g2/` hold every locked corner with its process, supply and temperature, with VDS at VDD/2 and VSB from 0 to VDD/2 of that corner (`tests/test_characterise_sim.py::test_tables_cover_every_corner_and_source_body_voltage`); the table-driven predictions are not built yet (`llasize:sizer`, `llasize:predictions-check`) | partly covered |
| R7 | Two planted faults had no rebuild path | `llasize comparator --render` writes every view from a given sizing file, and `make layout` draws from the same file; the two faults are not built yet (`llasize:fault:dtc_sky130:quartered-pair`, `llasize:fault:dtc_sky130:halved-area-term`) | partly covered |
| R8 | The offset ramp can end without a flip | the `offset` bench decides at −30 and +30 mV before it bisects, and fails the run when both ends go the same way, when the staircase has no flip or more than one, or when a cycle decides neither way; `tests/test_offset.py` runs a stand-in with a set offset at ±29.5 mV (found within 0.1 mV) and ±30.5 mV (fails the search), with an inverted band (three flips), a drifting threshold (no flip) and no decision | covered; the quartered-pair fault itself comes with the resize (R16) |
| R9 | Pending rows for unmet stretch rows break `signoff run` | the kickback stretch row is listed as `llasize:stretch:dtc_sky130:kickback`, not under a sign-off key; CI's whole `signoff run` would fail on a row with nothing failing under it | covered for the SKY130 comparator |
| R10 | The ladder's low-side driver cannot reach 1% of R | not built yet (`ladder_sky130:*`, `ladder_sg13g2:*`) | open |
| R11 | CI could not afford the offset Monte Carlo | the bench bisects and then ramps (20 decisions a sample); `python3 -m llasize.comparator.cost` measured 15 processor seconds a sample on the extracted netlist, and the datasheet's cost table gives every offset pass and where it runs; `.ci/run` prints the wall time of every step | covered for the SKY130 comparator; the SG13G2 comparator is not built |
| R12 | The sizing search had no margin to read | the design targets are written into `designs/dtc_sky130/sizing.toml`, and `tests/test_benches.py` reads them back and checks that each lies inside its limit | covered for the hand sizing; the search is not built yet (`llasize:sizer`) |

## Lesser notes of the first review

| Note | Covered by | State |
|---|---|---|
| Halving the area term moves the prediction only a little | not built yet (`llasize:fault:dtc_sky130:halved-area-term`, `llasize:predictions-check`) | open |
| ngspice exits with status 0 after a failed `.meas` | `tests/test_spice.py::test_failed_measure_raises_though_exit_is_zero` and the error-line, missing-figure and garbled-figure cases beside it | covered |
| Loading the combined SKY130 library costs seconds per process | every mismatch deck of the characterisation holds all 40 pairs of one geometry (`tests/test_characterise_sim.py::test_mismatch_deck_holds_every_sample_in_one_deck`), and every gm/ID deck all lengths and source-body voltages of one corner; a whole SKY130 characterisation is 55 decks | covered |
| `make check-ihp-rules` must run on the SG13G2 layouts in CI | not built yet (`llasize:ihp-rules`) | open |
| `make mc-full` uses `signoff sim` | the Makefile target runs `signoff sim signoff/dtc_sky130.toml offset --samples 300`; the ladder has no bench yet (`llasize:mc-full`) | partly covered |

## Cases of the second review

| Case | What held | Covered by | State |
|---|---|---|---|
| 1. Decision time read from a glitch | It held for the plan's bench, which checked the losing output only at the end of the clock-high phase. | The bench now takes the losing output's peak over the whole clock-high phase of every cycle, at every corner and in both polarities, and fails the run above VDD/2; the glitch stand-in in `tests/cases/glitch_dtc.spice` shows it | fixed |
| 2. Noise figure leaves out latch and reset noise | It held for the plan's first-order figure, which had no bench behind it. | The `noise` bench injects the Di reset kT/C as a charge on Di and the latch devices' channel noise over the evaluation as a current into the latch nodes beside the input noise, and the static case adds the three terms through gains that it measures; the first-order calculation carries an input, a reset and a kT/C latch term and is held to the bench term by term in `tests/test_noise.py::test_first_order_noise_against_the_bench`, with four terms listed as misses in `tests/misses.md` | fixed |
| 3. Input range ends never simulated | It held. With the first sizing, the slow cold corner at vcm = VDD (1.62 V) gave wrong decisions. The preamp tail was made current-limiting (Mtail1 W 1 um, L 0.5 um). | The decision bench runs the corner's vcm and then VDD/2 and VDD of the corner's supply, in both polarities, and the own row `decision_time_range` holds the range ends to 1.5 ns at every corner; the offset bench at both ends and the crossings are in the reasons of `dtc_sky130:spec:offset_sigma` and `llasize:crossings` | fixed for decision time, the rest listed |

## Findings R13 to R17

| Id | Finding | Covered by | State |
|---|---|---|---|
| R13 | The offset passes could not fit CI | the `offset` bench locates the flip with two end decisions and seven bisections through `alterparam` and `reset`, then ramps 11 levels, 20 cycles a sample; the split by pair uses one threshold shift per pair instead of sampling; `tests/test_offset.py::test_cost_of_one_schematic_sample` times one sample, and the datasheet's cost table gives the measured figure for each pass | covered |
| R14 | The noise S-curve cannot fit and trnoise does not repeat | the `noise` command bench (`llasize/comparator/noise.py`) writes its noise as PWL sources from a seeded generator, random only in the window of the decision kernel after each rising clock edge, and runs a noise-off pass over the same levels that must step cleanly from 0 to 1; the decision count is 150 per level at ff_hot and 60 at tt and ss_cold, and the fit prints its own error; `tests/test_noise.py::test_noise_sources_repeat_with_one_seed` writes the sources twice with one seed (identical) and once with another (different), `test_input_noise_is_random_only_in_the_window` checks that every point outside the windows sits on a level, and `test_fit_recovers_a_known_sigma_and_its_spread` holds the printed fit error to the spread of 300 fits | covered |
| R15 | The noise cross-check is circular | the bench measures the decision kernel with input pulses that tile the evaluation, and the gains of Di and the latch node with a charge on each, all by bisection of the input that cancels them and none from the S-curve; the reset and latch noise go in as charges on Di and the latch nodes. The preamp density from `.noise` sizes the S-curve's input noise and enters the static case too, so a wrong density would move both figures alike. `tests/test_noise.py::test_scurve_against_the_static_case_at_ff_hot` holds the S-curve to the static case within 1.5 and the static case to a hand calculation of its three terms within 1%, and `test_reset_and_latch_noise_against_their_gains` runs an S-curve of the reset and latch sources alone, which agrees with their static terms and misses them with both gains doubled | covered |
| R16 | The quartered-pair fault came before its row can pass | no `[[fault]]` for the quartered pair is in `signoff/dtc_sky130.toml`; `llasize:fault:dtc_sky130:quartered-pair` stays pending until the resize makes `spec:offset_sigma` pass | covered by the order of the work |
| R17 | Resizing before noise is measured | the noise bench runs in `signoff run` at every corner, and the datasheet gives its figures and terms for the resize to respect | covered by the order of the work |

## Review of the offset bench

| Finding | What held | Covered by | State |
|---|---|---|---|
| The first-order offset was low by a factor of two | It held. The estimate of 2.86 mV left out M5 to M8 and referred M9/M10 through the integration gain to mid-rail (14.6), 1.6 times the gain of 9.4 that the shift search of M9 gives. | `llasize/comparator/first_order.py` now has a term for every matched pair, referred through the preamp gain where the balanced latch takes over, from a quasi-static integration of the preamp; `tests/test_offset.py` holds each term to a search with a known threshold shift on one device of its pair, within a factor of 1.6 and with the same sign, and the M5/M6 and M9/M10 sensitivities at vcm 1.35 V and 1.8 V to the search and to the offset probe at main 8c71ed8 within a factor of 1.3; the M3/M4 and M7/M8 terms miss and are listed in `tests/misses.md` | mended, two small terms listed |
| The default reltol gives wrong decisions and double flips | It held. A one-sample run (seed 3) on the extracted netlist at vcm = VDD flipped three times in the staircase at reltol 1e-3 with 500 ps steps. At the chosen reltol 1e-5 with 500 ps steps it agreed with runs at reltol 1e-6 and 5 ps steps. No run of the sign-off offset rows flipped twice at the chosen settings. | `tests/test_offset.py::test_solver_against_a_tighter_run_at_vcm_vdd` and `test_default_reltol_breaks_the_fine_ramp_at_vcm_vdd`; the solver table of the datasheet | covered |
| The bisection from a DC operating point disagreed with the ramp (found while building the bench) | With the clock low at the start, the tail node began every bisection decision fully charged, and the bisection's flip differed from the staircase's by up to 0.9 mV, close to the ±1 mV edge of the staircase. | the bench starts each run with the clock high, so that every decision follows a whole reset phase; it prints `vsearch_mv` beside `vos_mv`, and they differ by at most 0.30 mV over the 120 runs of the sign-off rows at commit 4637be7 | mended |
| Five layout faults of a random draw at review survived `signoff run` | It held for the layout, which DRC, LVS and extraction cannot judge for centroids, end dummies and ring closure. | the five faults are in the reason of `llasize:layout-check`, the check that must catch them | listed |

## Lesser note of the offset and noise review

| Finding | What held | Covered by | State |
|---|---|---|---|
| The one-sample accuracy comparison must run at vcm = VDD | It held for the offset bench. | `tests/test_offset.py::test_solver_against_a_tighter_run_at_vcm_vdd` | covered |
| With equal sources and no input difference the kickback is zero by symmetry | It held. | The `kickback` bench feeds inp through two parallel arms of two ladder units and inn through one matching unit, with a differential input of ±1 mV in both polarities; `tests/test_kickback.py` holds the bench to a hand calculation on a stand-in with a known 10 fF coupling and its solver to a tighter run at ff_hot | covered |

## Review of the layout balance, characterisation and offset variants

| Id | Finding | Covered by | State |
|---|---|---|---|
| R18 | The narrow devices set the Pelgrom slope | `llasize characterise` fits AVT and A-beta over the largest set of geometries that lie within 20% of one line through the origin and keeps every geometry's own sigma beside the fit; `tests/test_characterise.py` holds the fit to a case with two narrow devices twice above the line, in both orders, just inside and just past 20%; `tests/test_characterise_sim.py::test_pair_sigma_against_a_direct_run` predicts sigma(dVGS) of one wide pair (W 8, L 0.5) per transistor from the table as the sizer reads it, and of one narrow pair from its own row, and runs each pair directly on seeds that the fit did not use. The four wide pairs agree within 20%. Two narrow pairs (SKY130 nfet W 1 L 0.15 and SG13G2 nmos W 0.5 L 0.13) measure 0.67 and 0.76 of their rows at gm/ID 10 and are listed in `tests/misses.md` | covered; two narrow cross-checks listed |
| R19 | A sigma ratio over sampled layouts cannot be a pass mark | `python3 -m llasize.layout.studies.balance` judges each sizing by its offset without mismatch at every corner and range end, its decisions at 1 mV and the threshold-shift sensitivity of M1/M2, M5/M6 and M9/M10 against the wiring estimate, and prints the ratio of the 80-sample sigmas at VDD with no pass mark; `tests/test_balance_study.py` holds the judgement to cases just inside and just past ±0.3 mV and ±10% | covered; the sensitivity mark is not met (`llasize:layout-balance`) |
| R20 | The systematic-offset row is finer than its bench | the `systematic` bench bisects ten times over −30 to +30.6 mV and ramps 11 levels of 0.02 mV, and the row `offset_systematic` holds it between −0.3 and +0.3 mV at each corner's vcm, VDD/2 and VDD; `tests/test_systematic.py` reads a stand-in with a set offset of ±0.29 mV, ±0.31 mV and 0 within 0.02 mV at all three common modes, and one whose offset follows the common mode in both directions | covered |
| R21 | An offset aim of 2.5 mV on the estimate lets sampling decide | the variant study (`python3 -m llasize.comparator.studies.variants`) measures each finalist over seeds 1 to 40 at vcm 1.35 V, VDD/2 and VDD on the wiring estimate, and the chosen variant again over seeds 41 to 80, against an aim of 2.0 mV at all three; the datasheet's section on design variants gives the table. No variant reaches the aim: the chosen cap_tail41 gives 2.93, 2.64 and 3.75 mV over seeds 1 to 80, and seeds 1 to 16 alone read a low-threshold sizing at 2.46 mV that 40 seeds put at 5.97 mV | covered; the aim is missed and the three offset rows stay in `signoff/pending` |
| R22 | A variant could trade away a row that passes | the committed design stays, because the layout generator cannot draw the chosen variant yet (no floorplan within 10 minutes for its 24 devices); a trial `signoff run` of the low-threshold variant trim, drawn by the generator in a copy of the project at commit 759e50f, lost `decision_time_range` (1.666 ns at ss_cold) and `offset_systematic` (−0.97 mV at ff_hot), both met today, so such a variant never became the design; CI signs off the committed design | covered by the order of the work; the sign-off run of the chosen variant comes with the next issue |

| Finding | What held | Covered by | State |
|---|---|---|---|
| Other sizings drawn by the generator had 0.6 to 0.8 mV of offset without mismatch (probe at main 8c71ed8) | It held. The vdd and vss port labels stood left of the centre line, so the right half reached the port node through 4.1 Ω more vss wiring (M9/M10 and the other vss sources) and 22 to 24 Ω more vdd wiring. With only the vss resistors of the extracted probe sizing kept, its offset at ff_hot with vcm at VDD was 1.04 mV, and with all resistors shorted 0.18 mV. | shared ports are now labelled on the centre line (`tests/test_layout.py::test_ports_are_labelled_symmetrically`); the wiring report gives the path resistance of every matched terminal, and `make check` fails a difference above 0.25 Ω (`tests/test_wiring.py`); the row `offset_systematic` runs at every corner | mended |
| The threshold-shift sensitivity of the latch pairs after extraction exceeds the wiring estimate's by more than 10% at VDD | It held for the committed sizing and for the probe sizings. About half of the excess goes with the resistors shorted, most of it the contact resistance of the device terminals, which the wiring estimate leaves out, and about half with the couplings grounded, most of it the 0.95 fF between the dip and din spines, which the estimate grounds. The probe sizing with a 0.42 µm clkb pull-down makes no decision at ss_cold with vcm at VDD after extraction. | `python3 -m llasize.layout.studies.balance` measures it for every sizing of its list, and `--parasitics` splits it by group of parasitics | open (`llasize:layout-balance`) |
| In a unit of two fingers both ends were drains, so the drains of M1 and M2 faced each other 0.34 µm apart across the centre line of the input quad (found while building the balance study) | It held for every sizing with an even number of fingers per unit, none of them committed. | such a unit is drawn with its sources at both ends (`tests/test_layout.py::test_even_finger_unit_has_its_sources_outside`, `test_outer_source_needs_its_kit_options`) | mended |
| A noise-bench bisection cycle at ss_cold landed on the balance point of the balanced layout and decided neither way, which failed the noise row (found in `signoff run` at commit 406e46e) | It held for the bench, which failed every cycle without a decision. | a cycle without a decision inside a bisection counts as the flip and is counted in `metastable_count`, while the span ends must still decide (`tests/test_noise.py::test_bisection_takes_a_cycle_without_decision_as_the_flip`, `test_no_decision_at_a_span_end_fails`) | mended |
| Through the ladder's 50 kΩ source the clock-edge kick of the inputs failed the decision and supply rows, which ideal sources hid | It held at ss_cold, tt and ff_hot. | rows `decision_time_source` and `supply_current_source`; M21 and M22 cancel the kick | mended |
| The noise bench left out the latch devices' channel noise while M9 and M10 conduct | It held at ff_hot. | the bench's latch-node source; `tests/test_noise.py` | open (`dtc_sky130:spec:noise`) |
