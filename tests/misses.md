# Listed misses

These test cases fail and stay in. They are marked `xfail` so that they are run and printed on every `make test` without failing CI.

| Test | What it shows | Last result |
|---|---|---|
| `tests/test_benches.py::test_decision_time_against_hand_calculation` | The first-order decision time of `llasize/comparator/first_order.py` is compared with the `decision` bench at tt, and must agree within 0.75 to 1.33. The hand figure is too low, because it leaves out the time the tail node takes to fall at the start of evaluation, treats Di as falling at the full tail current, and takes the latch gm at mid-rail with its tail at vdd. | simulated 0.408 ns, hand 0.282 ns, ratio 1.45 (commit 84da9e6) |
| `tests/test_offset.py::test_offset_term_against_its_shift_search[M3/M4]` | The first-order offset term of the Di reset devices takes their threshold difference as a shift of the moment they let go of Di, times the pair's mean current over the integration over the Di capacitance. The shift search of the schematic gives a sensitivity about 2.8 times smaller. The model leaves out how far the tail current has risen while the clock edge turns the reset devices off, and the cause was not traced further. The term is 0.19 mV in the first-order model and 0.07 mV in the shift search. | first order -0.0067, shift search -0.0023 (`python3 -m llasize.comparator.split` at commit 4637be7, `python3 -m llasize.comparator.first_order --corner tt --offset` at commit 759e50f) |
| `tests/test_offset.py::test_offset_term_against_its_shift_search[M7/M8]` | The first-order term of the latch NMOS takes its transconductance at the balanced firing point, where M7 and M8 are still off, so the term is about 1e-4 of the shift search. The latch NMOS act only after the latch nodes have split, later than the first-order model looks. The term is 0.05 mV in the shift search. | first order -1.8e-07, shift search -0.0019 (`python3 -m llasize.comparator.split` at commit 4637be7, `python3 -m llasize.comparator.first_order --corner tt --offset` at commit 759e50f) |
| `tests/test_noise.py::test_first_order_noise_against_the_bench[gain-ss_cold]` | The first-order preamp gain is (gm/ID) of the pair at the start of evaluation times the fall of Di from its kicked peak to mid-rail. At ss_cold the pair starts in weak inversion with its tail device in triode, and the gain that the noise bench measures (a charge on Di+ at the clock edge against the input that cancels it) is 1.56 times lower. The cause was not traced further. | first order 19.59, bench 12.59, ratio 1.556 (schematic, `pytest tests/test_noise.py -k first_order -s`, commit 93809b4) |
| `tests/test_noise.py::test_first_order_noise_against_the_bench[reset-ss_cold]` | The Di reset term follows from the gain above, so it is low by the same factor. | first order 38.8 uV, bench 61.0 uV, ratio 0.637 (commit 93809b4) |
| `tests/test_noise.py::test_first_order_noise_against_the_bench[latch-tt]` and `[latch-ss_cold]` | The first-order latch term divides the latch kT/C by the preamp gain. The bench puts the charge on lp at the moment it moves the decision most, when M9 and M10 still conduct and drain part of it, so the latch node's own gain is 2.1 times (tt) and 3.2 times (ss_cold) the preamp gain. The first-order term is therefore high, on the safe side. | tt: first order 63.6 uV, bench 41.9 uV, ratio 1.519; ss_cold: 44.4 uV against 21.3 uV, ratio 2.088 (commit 93809b4) |
| `tests/test_characterise_sim.py::test_pair_sigma_against_a_direct_run[sky130-nmos-narrow]` | sigma(dVGS) of a narrow SKY130 nfet pair (W 1, L 0.15) predicted from its own row of `data/sky130/pelgrom_nfet_01v8.csv` and measured directly on 40 new pairs (seed 9199) must agree within 20%. The direct run gives the same sigma at gm/ID 5, 10 and 20 (21.7, 21.5 and 21.4 mV, `--gm-id 5` and `--gm-id 20` at commit 0fab78e), so the bias does not explain the miss, and two independent 40-sample sigmas differ by about 16% rms. | predicted 31.9 mV, measured 21.5 mV, ratio 0.674 (`python3 -m llasize.characterise.crosscheck --kit sky130`, commit b3f5990) |
| `tests/test_characterise_sim.py::test_pair_sigma_against_a_direct_run[sg13g2-nmos-narrow]` | The same for the SG13G2 nmos at W 0.5, L 0.13. Its direct run also gives one sigma at gm/ID 5, 10 and 20 (17.1, 16.5 and 16.2 mV, commit 0fab78e). | predicted 21.7 mV, measured 16.5 mV, ratio 0.761 (`python3 -m llasize.characterise.crosscheck --kit sg13g2`, commit b3f5990) |
| `tests/test_characterise_sim.py::test_resistor_sigma_against_a_direct_run[res_xhigh_po_5p73]` | sigma(dR/R) of res_xhigh_po at W 5.73, L 12 (a length outside the fit) from AR against 40 new pairs. The 1.41, 2.85 and 5.73 um widths all measure 1.18 to 1.22 times AR, and the 1.41 and 5.73 um fits each leave one geometry of 16 um or longer off the line above it, so AR of the wide strips may be low by a term that does not scale with area. That was not traced further. | predicted 0.654%, measured 0.796%, ratio 1.218 (`python3 -m llasize.characterise.crosscheck --kit sky130`, commit b3f5990) |
| `tests/test_noise.py::test_static_case_meets_the_noise_row_at_ff_hot` | The noise bench used to model the latch as one kT/C charge on lp, and its S-curve injected the same charge, so both passed the noise row at ff_hot (0.437 mV at commit bdfe077). During evaluation the latch tail current runs through M5/M6 and out through M9/M10 while Di is still high, and M9/M10 in triode put their channel noise on lp and ln while the latch is already sensitive. With that noise counted tile by tile (commit 5b29f41), the schematic's static case at ff_hot is 0.652 mV, and `signoff sim signoff/dtc_sky130.toml noise` on the extracted netlist gives 0.613 ± 0.032 mV. Three resizes at the cause were run on the schematic with the wiring estimate (scratch runs outside the project, not committed: the noise bench's characterisation at ff_hot, with tiles of one fortieth of the decision time, and the decision, supply and decision_source benches, on the tree before commit 5b29f41): static case at ff_hot, supply current at ff_hot and decision time through 50 kΩ at ss_cold were 0.554 mV, 59.3 µA and 1.156 ns for the committed sizing; (1) M9/M10 W 1.5: 0.494 mV, 63.3 µA, 1.301 ns, and W 2: 0.497 mV, 66.8 µA, 1.405 ns; (2) preamp tail L 0.7: 0.514 mV, 63.6 µA, 1.302 ns, and pair W 24: 0.492 mV, 68.4 µA; (3) the same with M13/M17 W 2 and M20 W 0.42: M9/M10 W 1.5 0.508 mV, 58.3 µA, 1.536 ns; W 2 0.519 mV, 61.4 µA, 1.475 ns; pair W 24 0.491 mV, 63.8 µA, 1.628 ns. Weaker M9/M10 (W 0.7, or L 0.25) raised it to 0.756 and 0.742 mV, and the latch tail at W 3 or W 6 or M5/M6 at W 3 left it at 0.549 to 0.575 mV. Extraction raises the committed design's static case by 15%. The row stays in `signoff/pending` as out of reach. | static case 0.652 mV (input 0.507, reset 0.112, latch nodes 0.394 mV) against 0.5 mV, schematic, `pytest tests/test_noise.py -k noise_row -s`, commit 5b29f41 |
