# Listed misses

These test cases fail and stay in. They are marked `xfail` so that they are run and printed on every `make test` without failing CI.

| Test | What it shows | Last result |
|---|---|---|
| `tests/test_benches.py::test_decision_time_against_hand_calculation` | The first-order decision time of `llasize/comparator/first_order.py` is compared with the `decision` bench at tt, and must agree within 0.75 to 1.33. The hand figure is too low, because it leaves out the time the tail node takes to fall at the start of evaluation, treats Di as falling at the full tail current, and takes the latch gm at mid-rail with its tail at vdd. | simulated 0.408 ns, hand 0.282 ns, ratio 1.45 (commit 84da9e6) |
| `tests/test_offset.py::test_offset_term_against_its_shift_search[M3/M4]` | The first-order offset term of the Di reset devices takes their threshold difference as a shift of the moment they let go of Di, times the pair current over the Di capacitance. The shift search of the schematic gives a sensitivity about six times smaller. The model leaves out how far the tail current has risen while the clock edge turns the reset devices off, and the cause was not traced further. The term is 0.4 mV in the first-order model and 0.07 mV in the shift search. | first order -0.0135, shift search -0.0023 (`python3 -m llasize.comparator.split` and `python3 -m llasize.comparator.first_order --corner tt --offset`, commit 4637be7) |
| `tests/test_offset.py::test_offset_term_against_its_shift_search[M7/M8]` | The first-order term of the latch NMOS takes its transconductance at the balanced firing point, where M7 and M8 are still off, so the term is about 1e-4 of the shift search. The latch NMOS act only after the latch nodes have split, later than the first-order model looks. The term is 0.05 mV in the shift search. | first order -2.4e-07, shift search -0.0019 (`python3 -m llasize.comparator.split` and `python3 -m llasize.comparator.first_order --corner tt --offset`, commit 4637be7) |
