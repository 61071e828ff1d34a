"""Tests of the decision and supply benches with each input through the 50 kOhm source."""

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from llasize.comparator.bench import bench_deck
from llasize.spice import SpiceError, run_deck

DESIGN = "dtc_sky130"
XDUT = re.compile(r"^xdut\s+inp\s+inn\s", re.MULTILINE | re.IGNORECASE)
DECISION = ["tdec_vcm_ns", "tdec_half_ns", "tdec_vdd_ns", "tdec_ns", "kcm_mv"]
SUPPLY = ["idd_vcm_ua", "idd_half_ua", "idd_vdd_ua", "idd_ua"]
CHOSEN_OPTIONS = ".options reltol=1e-4"
TIGHT_OPTIONS = ".options reltol=1e-5"
# The stand-in switches at a comparison of node voltages, so 5 ps steps time it within the tests' 10 ps
STAND_IN_STEP = {"max_step": "5p"}


def run(root, tmp_path, bench, expect, corner="tt", netlist=None, params=None, swap=False, options=None, settings=None):
    deck, kit = bench_deck(root, DESIGN, bench, corner, netlist=netlist, params=params, settings=settings)
    if swap:
        deck, count = XDUT.subn("xdut inn inp ", deck)
        assert count == 1, "bench has no xdut inp inn line"
    if options:
        assert deck.count(CHOSEN_OPTIONS) == 1, "the bench no longer has the solver options of this comparison"
        deck = deck.replace(CHOSEN_OPTIONS, options)
    return run_deck(deck, tmp_path, kit, expect=expect, name=bench)


def chosen_and_tight(root, tmp_path, bench, expect, corner, tight_step):
    """The bench at its own solver settings and at reltol 1e-5 with a shorter largest step, side by side."""
    with ThreadPoolExecutor(2) as pool:
        chosen = pool.submit(run, root, tmp_path / "chosen", bench, expect, corner=corner)
        tight = pool.submit(run, root, tmp_path / "tight", bench, expect, corner=corner, options=TIGHT_OPTIONS,
                            settings={"max_step": tight_step})
        return chosen.result(), tight.result()


def stand_in(root, d0=0.5e-9, k=0.0, g=0.0, vbase=0.0, cin=1e-15, ck=0.0):
    """Netlist and parameters of the stand-in whose delay, current and kick follow the input common mode."""
    params = {"d0": d0, "k": k, "vref": 0.9, "g": g, "vbase": vbase, "cin": cin, "ck": ck}
    return root / "tests/cases/common_mode_dtc.spice", params


# Decision time through the source

@pytest.mark.parametrize("k, worst", [(0.5e-9, "tdec_vdd_ns"), (-0.5e-9, "tdec_half_ns")])
def test_decision_source_takes_the_slowest_common_mode(root, tmp_path, k, worst):
    """At tt the common modes are 1.35, 0.9 and 1.8 V, so the delays are 0.5 ns plus k times 0.45, 0 and 0.9 V."""
    netlist, params = stand_in(root, k=k)
    figures = run(root, tmp_path, "decision_source", DECISION, netlist=netlist, params=params, settings=STAND_IN_STEP)
    print({name: round(value, 4) for name, value in figures.items()})
    # The clock crosses VDD/2 10 ps into its 20 ps edge, where the stand-in's delay starts
    for name, volts in (("tdec_vcm_ns", 0.45), ("tdec_half_ns", 0.0), ("tdec_vdd_ns", 0.9)):
        assert figures[name] == pytest.approx(0.5 + k * 1e9 * volts - 0.01, abs=0.01)
    assert figures["tdec_ns"] == figures[worst]
    assert figures["kcm_mv"] < 0.01


def test_common_mode_kick_against_a_hand_calculation(root, tmp_path):
    """2 fF from the inverted clock onto 20 fF at each input kick both down by 1.8 V times 2/22, 164 mV at tt."""
    netlist, params = stand_in(root, cin=20e-15, ck=2e-15)
    figures = run(root, tmp_path, "decision_source", DECISION, netlist=netlist, params=params, settings=STAND_IN_STEP)
    print(f"kick {figures['kcm_mv']:.2f} mV, hand calculation {1.8e3 * 2 / 22:.2f} mV")
    assert figures["kcm_mv"] == pytest.approx(1.8e3 * 2 / 22, rel=0.03)


def test_swapped_inputs_fail_the_decision_source_bench(root, tmp_path):
    netlist, params = stand_in(root)
    with pytest.raises(SpiceError):
        run(root, tmp_path, "decision_source", DECISION, netlist=netlist, params=params, swap=True, settings=STAND_IN_STEP)
    log = (tmp_path / "decision_source.log").read_text()
    assert "wrong decision in 18 cycles" in log
    assert "tdec_ns =" not in log


def test_no_decision_fails_the_decision_source_bench(root, tmp_path):
    """A delay longer than the compare phase leaves every output low, so every measured cycle lacks its decision."""
    netlist, params = stand_in(root, d0=6e-9)
    with pytest.raises(SpiceError):
        run(root, tmp_path, "decision_source", DECISION, netlist=netlist, params=params, settings=STAND_IN_STEP)
    log = (tmp_path / "decision_source.log").read_text()
    assert "no decision in 18 cycles" in log
    assert "tdec_ns =" not in log


def test_decision_source_solver_against_a_tighter_run_at_ss_cold(root, tmp_path):
    """ss_cold gives the slowest decision; the chosen solver agrees with reltol 1e-5 and 1 ps steps."""
    chosen, tight = chosen_and_tight(root, tmp_path, "decision_source", DECISION, "ss_cold", "1p")
    print(f"ss_cold schematic: chosen {chosen['tdec_ns']:.4f} ns, tight {tight['tdec_ns']:.4f} ns")
    assert chosen["tdec_ns"] == pytest.approx(tight["tdec_ns"], rel=0.01)


# Supply current through the source

@pytest.mark.parametrize("g, vbase, worst", [(10e-6, 0.0, "idd_vdd_ua"), (-10e-6, 2.0, "idd_half_ua")])
def test_supply_source_against_a_hand_calculation(root, tmp_path, g, vbase, worst):
    """The stand-in draws g times (vc - vbase) from vdd; at tt vc is 1.35, 0.9 and 1.8 V in turn."""
    netlist, params = stand_in(root, g=g, vbase=vbase)
    figures = run(root, tmp_path, "supply_source", SUPPLY, netlist=netlist, params=params, settings={"max_step": "50p"})
    print({name: round(value, 4) for name, value in figures.items()})
    for name, vc in (("idd_vcm_ua", 1.35), ("idd_half_ua", 0.9), ("idd_vdd_ua", 1.8)):
        assert figures[name] == pytest.approx(1e6 * g * (vc - vbase), rel=0.002)
    assert figures["idd_ua"] == figures[worst]


def test_supply_source_solver_against_a_tighter_run_at_ff_hot(root, tmp_path):
    """ff_hot draws the most current; the chosen solver agrees with reltol 1e-5 and 2 ps steps."""
    chosen, tight = chosen_and_tight(root, tmp_path, "supply_source", SUPPLY, "ff_hot", "2p")
    print(f"ff_hot schematic: chosen {chosen['idd_ua']:.3f} uA, tight {tight['idd_ua']:.3f} uA")
    assert chosen["idd_ua"] == pytest.approx(tight["idd_ua"], rel=0.01)
