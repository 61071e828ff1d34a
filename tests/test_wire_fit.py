"""Fit of wiring capacitance per um and the unit-cell part of each net."""

import pytest

from llasize import LlasizeError

from llasize.layout.wire_fit import FitError, cell_terminals, fit, spread

KINDS = ["track", "spine", "bridge"]


def test_fit_recovers_known_coefficients():
    truth = {"track": 0.1, "spine": 0.12, "bridge": 0.31, "constant": 0.9}
    rows = []
    for k in range(8):
        lengths = {"track": 3.0 + k, "spine": 10.0 - k * k / 4, "bridge": (k % 3) * 1.5}
        rows.append((lengths, sum(truth[kind] * lengths[kind] for kind in KINDS) + truth["constant"]))
    coefficients, rms = fit(rows, KINDS)
    for kind, value in truth.items():
        assert coefficients[kind] == pytest.approx(value, abs=1e-9)
    assert rms == pytest.approx(0.0, abs=1e-9)


def test_fit_fails_on_too_few_points_and_on_kinds_it_cannot_tell_apart():
    with pytest.raises(FitError, match="cannot fit"):
        fit([({"track": 1.0, "spine": 1.0, "bridge": 1.0}, 1.0)] * 4, KINDS)
    # Spine always twice the track: the two columns are not independent
    rows = [({"track": float(k), "spine": 2.0 * k, "bridge": float(k % 2)}, 0.3 * k) for k in range(8)]
    with pytest.raises(FitError, match="do not tell the kinds apart"):
        fit(rows, KINDS)


CELL = """* two-finger cell as Magic writes it
.subckt cell
X0 a_35_n269# a_n35_n357# a_n93_n269# VSUBS sky130_fd_pr__nfet_01v8 w=3 l=0.35
X1 a_n93_n269# a_n163_n357# a_n221_n269# VSUBS sky130_fd_pr__nfet_01v8 w=3 l=0.35
C0 a_n93_n269# a_n221_n269# 0.18f
C1 a_35_n269# a_n93_n269# 0.17f
C2 a_n35_n357# a_35_n269# 0.05f
C3 a_35_n269# VSUBS 0.2f
.ends
"""


def test_cell_strips_alternate_from_the_left():
    # Strips from the left: a_n221 drain, a_n93 source, a_35 drain
    capacitors = cell_terminals(CELL)
    assert capacitors == [("s", "d", pytest.approx(0.18)), ("d", "s", pytest.approx(0.17)), ("g", "d", pytest.approx(0.05)), ("d", "sub", pytest.approx(0.2))]


def test_garbled_cell_fails():
    with pytest.raises(FitError, match="no device"):
        cell_terminals("C0 a b 1f\n")
    with pytest.raises(FitError, match="unreadable capacitor"):
        cell_terminals(CELL.replace("C3 a_35_n269# VSUBS 0.2f", "C3 a_35_n269# nowhere 0.2f"))
    with pytest.raises(LlasizeError, match="not a SPICE number"):
        cell_terminals(CELL.replace("C3 a_35_n269# VSUBS 0.2f", "C3 a_35_n269# VSUBS 0.2q"))


def test_spread_takes_the_best_and_the_last():
    picked = spread(6, 100)
    assert picked[:4] == [0, 1, 2, 3] and picked[-1] == 99 and len(picked) == 6
    assert spread(5, 3) == [0, 1, 2]
