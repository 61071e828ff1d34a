"""Systematic offset bench tests."""

import re

import pytest

from llasize.comparator.bench import bench_deck
from llasize.comparator.split import shifted_netlist
from llasize.spice import SpiceError, parse_figures, run_deck

DESIGN = "dtc_sky130"
STAND_IN = "tests/cases/systematic_dtc.spice"
PLAIN = {"vos_in": 0.0, "vos_slope": 0.0, "band_lo": 0.0, "band_hi": 0.0, "dead": 0, "rise": 1.0}
FIGURES = ["vicm_v", "vsys_mv", "vsearch_mv", "decisions_count"]

# Common modes of the typical corner in the order the bench prints them
TT_MODES = [1.35, 0.9, 1.8]

# Flip resolution of the staircase, and the decisions of a full run
RESOLUTION_MV = 0.02
DECISIONS = 3 * (12 + 11)

# Solver of the sign-off bench, and of the tighter run in the accuracy comparison
CHOSEN_OPTIONS = ".options reltol=1e-5 klu"
TIGHT_OPTIONS = ".options reltol=1e-6 klu"
TIGHT = {"max_step": "5p"}


def printed(run_dir):
    """Every value of each figure that the bench printed, in order."""
    log = (run_dir / "systematic.log").read_text()
    return {name: [float(value) for value in parse_figures(log).get(name, [])] for name in FIGURES}


def bench_run(root, run_dir, corner="tt", netlist=None, params=None, settings=None, options=None):
    deck, kit = bench_deck(root, DESIGN, "systematic", corner, netlist=netlist, params=params, settings=settings)
    if options:
        assert deck.count(CHOSEN_OPTIONS) == 1, "the bench no longer has the solver options of this comparison"
        deck = deck.replace(CHOSEN_OPTIONS, options)
    run_deck(deck, run_dir, kit, expect=FIGURES, name="systematic")
    return printed(run_dir)


def stand_in_run(root, tmp_path, **params):
    return bench_run(root, tmp_path, netlist=root / STAND_IN, params=PLAIN | params)


def failed_run(root, tmp_path, **params):
    with pytest.raises(SpiceError) as caught:
        stand_in_run(root, tmp_path, **params)
    print(caught.value)
    log = (tmp_path / "systematic.log").read_text()
    assert not re.search(r"^vsys_mv\s*=", log, re.MULTILINE)
    return log


def show(label, figures):
    modes = ", ".join(f"{vicm:g} V: {vsys:+.4f} mV" for vicm, vsys in zip(figures["vicm_v"], figures["vsys_mv"]))
    print(f"{label}: vsys_mv at {modes}; {figures['decisions_count'][0]:g} decisions")


@pytest.mark.parametrize("offset", [0.29e-3, -0.29e-3, 0.31e-3, -0.31e-3, 0.0])
def test_set_offset_is_read_at_every_common_mode(root, tmp_path, offset):
    figures = stand_in_run(root, tmp_path, vos_in=offset)
    show(f"set {offset * 1e3:+g} mV", figures)
    assert figures["vicm_v"] == pytest.approx(TT_MODES)
    assert figures["vsys_mv"] == pytest.approx([offset * 1e3] * 3, abs=RESOLUTION_MV)
    assert figures["decisions_count"] == [DECISIONS]


@pytest.mark.parametrize("slope", [0.4e-3, -0.4e-3])
def test_each_figure_belongs_to_its_own_common_mode(root, tmp_path, slope):
    # Move the offset by 0.4 mV per volt of common mode from VDD/2, in either sign
    figures = stand_in_run(root, tmp_path, vos_in=0.1e-3, vos_slope=slope)
    show(f"0.1 mV {slope * 1e3:+g} mV/V", figures)
    expected = [(0.1e-3 + slope * (vicm - 0.9)) * 1e3 for vicm in TT_MODES]
    assert figures["vicm_v"] == pytest.approx(TT_MODES)
    assert figures["vsys_mv"] == pytest.approx(expected, abs=RESOLUTION_MV)


@pytest.mark.parametrize("offset, winner", [(30.8e-3, "outn wins at 0.0306 V"), (-30.8e-3, "outp wins at -0.03 V")])
def test_offset_past_the_span_fails(root, tmp_path, offset, winner):
    # The span runs from -30 mV to +30.6 mV
    log = failed_run(root, tmp_path, vos_in=offset)
    assert f"Error: no flip in the search span at vcm 1.35 V, {winner}" in log


def test_dead_comparator_fails(root, tmp_path):
    log = failed_run(root, tmp_path, dead=1)
    assert "Error: no decision at -0.03 V, vcm 1.35 V, outp 0 V, outn 0 V" in log


def test_band_of_inverted_decisions_fails(root, tmp_path):
    # Invert the decision from 30 to 50 uV above the flip, where one staircase level and no bisection point lies
    log = failed_run(root, tmp_path, vos_in=2e-3, band_lo=0.03e-3, band_hi=0.05e-3)
    assert "Error: 3 flips in the fine ramp at vcm 1.35 V, the decision is not monotonic" in log


def test_output_difference_below_the_margin_fails(root, tmp_path):
    # The winning output reaches 0.098 VDD, below the margin of 0.1 VDD
    log = failed_run(root, tmp_path, rise=0.098)
    assert "Error: no decision at -0.03 V, vcm 1.35 V, outp 0 V, outn 0.1764 V" in log


def test_output_difference_above_the_margin_decides(root, tmp_path):
    # The winning output reaches 0.102 VDD, well below VDD/2 but above the margin
    figures = stand_in_run(root, tmp_path, vos_in=0.1e-3, rise=0.102)
    show("set +0.1 mV, outputs to 0.102 VDD", figures)
    assert figures["vsys_mv"] == pytest.approx([0.1] * 3, abs=RESOLUTION_MV)


def test_solver_against_a_tighter_run_at_ff_hot(root, tmp_path):
    # Shift M9 by 5 mV, so that the flip lies away from zero input
    netlist = tmp_path / "dtc_m9.spice"
    netlist.write_text(shifted_netlist((root / "designs" / DESIGN / "dtc.spice").read_text(), "M9", 5e-3, "nmos"))
    results = {}
    for label, settings, options in (("chosen", None, CHOSEN_OPTIONS), ("tight", TIGHT, TIGHT_OPTIONS)):
        print(f"running the schematic with M9 shifted at ff_hot, {label} solver", flush=True)
        results[label] = bench_run(root, tmp_path / label, "ff_hot", netlist, settings=settings, options=options)
        show(label, results[label])
    assert results["chosen"]["vicm_v"] == pytest.approx([1.98, 0.99, 1.98])
    assert results["chosen"]["vsys_mv"] == pytest.approx(results["tight"]["vsys_mv"], abs=RESOLUTION_MV)


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ff_hot"])
def test_schematic_decides_near_zero(root, tmp_path, corner):
    figures = bench_run(root, tmp_path, corner)
    show(f"schematic at {corner}", figures)
    assert figures["vsys_mv"] == pytest.approx([0.0] * 3, abs=RESOLUTION_MV)
    assert figures["decisions_count"] == [DECISIONS]
