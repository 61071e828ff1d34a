"""Comparator bench tests."""

import re

import pytest

from llasize.comparator.bench import bench_deck
from llasize.comparator.first_order import estimates
from llasize.spec import load_spec
from llasize.spice import SpiceError, run_deck

DESIGN = "designs/dtc_sky130"
XDUT = re.compile(r"^xdut\s+inp\s+inn\s", re.MULTILINE | re.IGNORECASE)


def runnable(root, bench, corner_name="tt", netlist=None, swap=False, extra=None):
    """The exported bench deck with the corner's models, parameters and the cell netlist."""
    text, kit = bench_deck(root, "dtc_sky130", bench, corner_name, netlist=netlist, params=extra)
    if swap:
        text, count = XDUT.subn("xdut inn inp ", text)
        assert count == 1, "bench has no xdut inp inn line"
    return text, kit


def test_decision_bench_times_both_polarities(root, tmp_path):
    deck, kit = runnable(root, "decision")
    figures = run_deck(deck, tmp_path, kit, expect=["tdec_ns", "tdec_range_ns"], name="decision")
    print(f"tt: tdec_ns = {figures['tdec_ns']:.3f}, tdec_range_ns = {figures['tdec_range_ns']:.3f}")
    assert 0.05 < figures["tdec_ns"] < 1.5
    assert 0.05 < figures["tdec_range_ns"] < 1.5


def test_swapped_inputs_fail_the_decision_bench(root, tmp_path):
    deck, kit = runnable(root, "decision", swap=True)
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path, kit, expect=["tdec_ns"], name="decision_swapped")
    print(caught.value)
    log = (tmp_path / "decision_swapped.log").read_text()
    assert "wrong decision" in log
    assert "tdec_ns =" not in log


@pytest.mark.parametrize("glitch", [0.52, 1.0])
def test_losing_output_glitch_fails_the_decision_bench(root, tmp_path, glitch):
    netlist = root / "tests/cases/glitch_dtc.spice"
    deck, kit = runnable(root, "decision", netlist=netlist, extra={"glitch": glitch})
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path, kit, expect=["tdec_ns"], name="decision_glitch")
    print(f"glitch {glitch} of vdd:", caught.value)
    assert "wrong decision in 6 cycles" in (tmp_path / "decision_glitch.log").read_text()


def test_losing_output_below_half_vdd_passes(root, tmp_path):
    netlist = root / "tests/cases/glitch_dtc.spice"
    deck, kit = runnable(root, "decision", netlist=netlist, extra={"glitch": 0.48})
    figures = run_deck(deck, tmp_path, kit, expect=["tdec_ns", "tdec_range_ns"], name="decision_glitch")
    print(f"glitch 0.48 of vdd: tdec_ns = {figures['tdec_ns']:.3f}")
    assert figures["tdec_ns"] < 0.05


@pytest.mark.parametrize("dp, dn", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_decision_bench_reports_the_worse_polarity(root, tmp_path, dp, dn):
    netlist = root / "tests/cases/skewed_dtc.spice"
    deck, kit = runnable(root, "decision", netlist=netlist, extra={"dp": dp, "dn": dn})
    figures = run_deck(deck, tmp_path, kit, expect=["tdec_ns", "tdec_range_ns"], name="decision_skewed")
    print(f"dp {dp * 1e9:g} ns, dn {dn * 1e9:g} ns: tdec_ns = {figures['tdec_ns']:.3f}, tdec_range_ns = {figures['tdec_range_ns']:.3f}")
    assert figures["tdec_ns"] == pytest.approx(0.6, abs=0.02)
    assert figures["tdec_range_ns"] == pytest.approx(0.6, abs=0.02)


def simulated_and_hand(root, tmp_path, bench, figure):
    """One bench figure at tt and its first-order estimate, with the estimate's terms."""
    deck, kit = runnable(root, bench)
    simulated = run_deck(deck, tmp_path / "bench", kit, expect=[figure], name=bench)[figure]
    hand = estimates(root / DESIGN / "sizing.toml", root / "specs/dtc_sky130.toml", tmp_path / "hand", ["tt"])[0]
    return simulated, hand.figures[figure], hand.terms


def test_supply_current_against_hand_calculation(root, tmp_path):
    simulated, hand, terms = simulated_and_hand(root, tmp_path, "supply", "idd_ua")
    ratio = simulated / hand
    print(f"tt: simulated {simulated:.1f} uA, hand {hand:.1f} uA, ratio {ratio:.2f}")
    print("charge per cycle (fC):", {name: round(value, 1) for name, value in terms["charge_fc"].items()})
    assert 0.75 < ratio < 1.33


@pytest.mark.xfail(reason="listed miss in tests/misses.md: the hand decision time is too low", strict=False)
def test_decision_time_against_hand_calculation(root, tmp_path):
    simulated, hand, terms = simulated_and_hand(root, tmp_path, "decision", "tdec_ns")
    ratio = simulated / hand
    print(f"tt: simulated {simulated:.3f} ns, hand {hand:.3f} ns, ratio {ratio:.2f}")
    print("terms (ps):", {name: round(value) for name, value in terms["decision_ps"].items()})
    assert 0.75 < ratio < 1.33


def test_design_targets_read_back_from_sizing(root):
    import tomllib

    with (root / DESIGN / "sizing.toml").open("rb") as handle:
        targets = tomllib.load(handle)["targets"]
    print("targets:", targets)
    assert targets == {
        "offset_sigma_mv": 1.9,
        "decision_time_ns": 1.0,
        "supply_current_ua": 45.0,
        "noise_mv": 0.4,
        "area_um2": 500.0,
    }
    spec = load_spec(root / "specs/dtc_sky130.toml", root)
    for name, target in (("offset_sigma", 1.9), ("decision_time", 1.0), ("supply_current", 45.0), ("noise", 0.4), ("area", 500.0)):
        assert target < spec.row(name).max
