"""Kickback bench tests."""

import pytest

from llasize.comparator.bench import bench_deck
from llasize.spice import run_deck

DESIGN = "dtc_sky130"
CHOSEN_OPTIONS = ".options reltol=1e-5 klu"
TIGHT_OPTIONS = ".options reltol=1e-6 klu"


def kick(root, tmp_path, corner="tt", netlist=None, options=None, settings=None):
    deck, kit = bench_deck(root, DESIGN, "kickback", corner, netlist=netlist, settings=settings)
    if options:
        assert deck.count(CHOSEN_OPTIONS) == 1, "the bench no longer has the solver options of this comparison"
        deck = deck.replace(CHOSEN_OPTIONS, options)
    return run_deck(deck, tmp_path, kit, expect=["vkick_mv"], name="kickback")["vkick_mv"]


def test_kick_of_a_known_coupling_against_a_hand_calculation(root, tmp_path):
    """A 10 fF coupling from clk onto 1 pF at inp steps it by vdd times 10/1000, 18 mV at tt."""
    measured = kick(root, tmp_path, netlist=root / "tests/cases/kickback_dtc.spice")
    print(f"stand-in kick {measured:.3f} mV, hand calculation 18.0 mV")
    assert measured == pytest.approx(18.0, rel=0.03)


def test_kickback_solver_against_a_tighter_run_at_ff_hot(root, tmp_path):
    """ff_hot gives the largest kick; the chosen solver agrees with reltol 1e-6 and 1 ps steps."""
    chosen = kick(root, tmp_path / "chosen", "ff_hot")
    tight = kick(root, tmp_path / "tight", "ff_hot", options=TIGHT_OPTIONS, settings={"max_step": "1p"})
    print(f"ff_hot schematic: chosen {chosen:.4f} mV, tight {tight:.4f} mV")
    assert chosen == pytest.approx(tight, rel=0.02)
