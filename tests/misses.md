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
