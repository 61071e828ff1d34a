# Listed misses

These test cases fail and stay in. They are marked `xfail` so that they are run and printed on every `make test` without failing CI.

| Test | What it shows | Last result |
|---|---|---|
| `tests/test_benches.py::test_decision_time_against_hand_calculation` | The first-order decision time of `llasize/comparator/first_order.py` is compared with the `decision` bench at tt, and must agree within 0.75 to 1.33. The hand figure is too low, because it leaves out the time the tail node takes to fall at the start of evaluation, treats Di as falling at the full tail current, and takes the latch gm at mid-rail with its tail at vdd. | simulated 0.408 ns, hand 0.282 ns, ratio 1.45 (commit 84da9e6) |
