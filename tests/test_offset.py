"""Offset bench and offset split tests."""

import math
import re
from pathlib import Path

import pytest

from llasize import LlasizeError
from llasize.comparator.bench import bench_body, bench_deck, deck_header, set_params
from llasize.comparator.first_order import estimates
from llasize.comparator.split import PAIRS, sensitivities, shifted_netlist
from llasize.spice import SpiceError, run_deck

PROJECT = Path(__file__).resolve().parent.parent
DESIGN = "dtc_sky130"
STAND_IN = "tests/cases/offset_dtc.spice"
PLAIN = {"vos_in": 0.0, "drift": 0.0, "band_lo": 0.0, "band_hi": 0.0, "dead": 0}

# Solver of the sign-off bench, and of the tighter run in the accuracy comparison
CHOSEN_OPTIONS = ".options reltol=1e-5 klu"
TIGHT_OPTIONS = ".options reltol=1e-6 klu"
TIGHT = {"max_step": "5p"}

# A term may differ from its shift search by less than this factor, so that a factor of 2 fails
TERM_FACTOR = 1.6


def stand_in_run(root, tmp_path, settings=None, **params):
    deck, kit = bench_deck(root, DESIGN, "offset", netlist=root / STAND_IN, params=PLAIN | params, settings=settings)
    return run_deck(deck, tmp_path, kit, expect=["vos_mv", "vsearch_mv", "decisions_count"], name="offset")


def failed_run(root, tmp_path, settings=None, **params):
    with pytest.raises(SpiceError) as caught:
        stand_in_run(root, tmp_path, settings, **params)
    print(caught.value)
    return (tmp_path / "offset.log").read_text()


@pytest.mark.parametrize("offset", [5e-3, -5e-3, 0.37e-3])
def test_bench_finds_a_set_offset_with_its_sign(root, tmp_path, offset):
    figures = stand_in_run(root, tmp_path, vos_in=offset)
    print(f"set {offset * 1e3:g} mV: vos_mv = {figures['vos_mv']:.3f}, vsearch_mv = {figures['vsearch_mv']:.3f}, "
          f"{figures['decisions_count']:g} decisions")
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=0.1)
    assert figures["decisions_count"] == 20


@pytest.mark.parametrize("offset", [29.5e-3, -29.5e-3])
def test_offset_just_inside_the_span_is_found(root, tmp_path, offset):
    figures = stand_in_run(root, tmp_path, vos_in=offset)
    print(f"set {offset * 1e3:g} mV: vos_mv = {figures['vos_mv']:.3f}")
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=0.1)


@pytest.mark.parametrize("offset, winner", [(30.5e-3, "outn wins at 0.03 V"), (-30.5e-3, "outp wins at -0.03 V")])
def test_offset_just_past_the_span_fails(root, tmp_path, offset, winner):
    log = failed_run(root, tmp_path, vos_in=offset)
    assert f"no flip in the search span, {winner}" in log
    assert not re.search(r"^vos_mv\s*=", log, re.MULTILINE)


def test_second_and_third_flip_in_the_fine_ramp_fail(root, tmp_path):
    log = failed_run(root, tmp_path, vos_in=2e-3, band_lo=0.3e-3, band_hi=0.5e-3)
    assert "flips in the fine ramp, the decision is not monotonic" in log


def test_fine_ramp_without_a_flip_fails(root, tmp_path):
    # Let the threshold drift with the ramp, 0.2 mV a cycle at 100 MHz
    log = failed_run(root, tmp_path, vos_in=2e-3, drift=0.2e-3 * 1e8)
    assert "no flip in the fine ramp" in log


def test_no_decision_fails(root, tmp_path):
    log = failed_run(root, tmp_path, dead=1)
    assert "Error: no decision at -0.03 V" in log


def test_more_levels_than_the_staircase_fail(root, tmp_path):
    log = failed_run(root, tmp_path, settings={"fine_levels": 12}, vos_in=1e-3)
    assert "but the staircase source holds eleven levels" in log


def test_bench_settings_that_the_deck_lacks_are_refused(root):
    _, body = bench_body(root / "designs" / DESIGN / "benches" / "offset.spice")
    with pytest.raises(LlasizeError, match="no .param fine_stpe"):
        set_params(body, {"fine_stpe": "0.1m"})


def test_missing_bench_deck_is_refused(root, tmp_path):
    with pytest.raises(LlasizeError, match="not found"):
        bench_body(tmp_path / "offset.spice")


def test_sample_keeps_its_mismatch_across_alterparam_and_reset(root, tmp_path):
    # Read the thresholds of two devices, then again after every reset of the search
    probes = "@m.xdut.xm1.msky130_fd_pr__nfet_01v8[vth] @m.xdut.xm9.msky130_fd_pr__nfet_01v8[vth]"
    body = "\n".join([
        "Mismatch across reset", "vvdd vdd 0 {vdd}", "vvss vss 0 0", ".param v0=0",
        "vinp inp 0 {vcm+v0/2}", "vinn inn 0 {vcm-v0/2}", "vclk clk 0 {vdd}",
        "xdut inp inn clk outp outn vdd vss dtc", ".control", "op", f"print {probes}",
        "alterparam v0 = 0.001", "reset", "op", f"print {probes}", "reset", "op", f"print {probes}", ".endc",
    ])
    thresholds = {}
    for seed in (5, 6):
        folder = tmp_path / f"seed{seed}"
        lines = body.splitlines()
        header, kit = deck_header(root, DESIGN, lines[0], seed=seed)
        run_deck("\n".join(header + lines[1:]) + "\n", folder, kit, name="reset")
        values = re.findall(r"\[vth\]\s*=\s*(\S+)", (folder / "reset.log").read_text())
        print(f"seed {seed}: thresholds {values}")
        assert len(values) == 6
        assert values[0::2] == [values[0]] * 3 and values[1::2] == [values[1]] * 3
        thresholds[seed] = values[:2]
    assert thresholds[5] != thresholds[6]


def test_solver_against_a_tighter_run_at_vcm_vdd(root, tmp_path):
    results = {}
    for label, settings, options in (("chosen", None, CHOSEN_OPTIONS), ("tight", TIGHT, TIGHT_OPTIONS)):
        deck, kit = bench_deck(root, DESIGN, "offset", params={"vcm": 1.8}, settings=settings, seed=3)
        assert deck.count(CHOSEN_OPTIONS) == 1, "the bench no longer has the solver options of this comparison"
        deck = deck.replace(CHOSEN_OPTIONS, options)
        results[label] = run_deck(deck, tmp_path / label, kit, expect=["vos_mv"], name="offset")["vos_mv"]
        print(f"{label}: vos_mv = {results[label]:.4f} at vcm 1.8 V, sample seed 3")
    assert abs(results["chosen"] - results["tight"]) < 0.1


def test_default_reltol_breaks_the_fine_ramp_at_vcm_vdd(root, tmp_path):
    """At reltol 1e-3 the ramp's decisions disagree with the search: more than one flip, or a winner at its start."""
    deck, kit = bench_deck(root, DESIGN, "offset", params={"vcm": 1.8}, seed=3)
    deck = deck.replace(CHOSEN_OPTIONS, ".options reltol=1e-3 klu")
    with pytest.raises(SpiceError):
        run_deck(deck, tmp_path, kit, expect=["vos_mv"], name="offset")
    errors = [line for line in (tmp_path / "offset.log").read_text().splitlines() if line.startswith("Error")]
    print(errors)
    assert any("flips in the fine ramp, the decision is not monotonic" in line or "already wins at the start of the fine ramp" in line
               for line in errors)


@pytest.fixture(scope="module")
def split_and_terms(tmp_path_factory):
    run_root = tmp_path_factory.mktemp("split")
    shifts = sensitivities(PROJECT, DESIGN, run_root=run_root / "shift")
    estimate = estimates(PROJECT / "designs" / DESIGN / "sizing.toml", PROJECT / "specs" / f"{DESIGN}.toml", run_root / "first_order", ["tt"], offset=True)[0]
    return shifts, estimate


TERM_MISSES = {
    "M3/M4": "listed miss in tests/misses.md: the reset devices' term is too high",
    "M7/M8": "listed miss in tests/misses.md: the latch NMOS term is too low",
}


@pytest.mark.parametrize("pair", [
    pytest.param(pair, marks=pytest.mark.xfail(reason=TERM_MISSES[pair], strict=False)) if pair in TERM_MISSES else pair
    for pair, _, _ in PAIRS
])
def test_offset_term_against_its_shift_search(split_and_terms, pair):
    shifts, estimate = split_and_terms
    sigma = estimate.terms["pair mismatch mv"][pair]
    first = estimate.terms["offset sensitivity"][pair]
    second = shifts[pair]["sensitivity"]
    print(f"{pair}: sensitivity first order {first:+.4g}, shift search {second:+.4g}; "
          f"term {abs(first) * sigma:.3f} mV against {abs(second) * sigma:.3f} mV ({sigma:.2f} mV pair sigma)")
    assert math.copysign(1, first) == math.copysign(1, second)
    assert 1 / TERM_FACTOR < first / second < TERM_FACTOR


# Latch-side sensitivities of the committed sizing at tt on the schematic with the extracted wiring of the layout of
# 21dedff added as capacitors, from the offset probe of the SKY130 comparator at main 8c71ed8 (section: Where the
# offset comes from at VDD)
PROBE_SENSITIVITIES = {(1.35, "M5/M6"): 0.331, (1.35, "M9/M10"): 0.118, (1.8, "M5/M6"): 0.386, (1.8, "M9/M10"): 0.139}
PROBE_WIRING = {"dip": 8.15, "din": 8.15, "tail": 8.06}

# The first-order latch terms must come within this factor of the split and of the probe
LATCH_FACTOR = 1.3


@pytest.fixture(scope="module")
def latch_terms_by_vcm(tmp_path_factory, split_and_terms):
    run_root = tmp_path_factory.mktemp("latch_terms")
    shifts = {1.35: split_and_terms[0], 1.8: sensitivities(PROJECT, DESIGN, params={"vcm": 1.8}, run_root=run_root / "shift_1.8")}
    sizing, spec = PROJECT / "designs" / DESIGN / "sizing.toml", PROJECT / "specs" / f"{DESIGN}.toml"
    plain, wired = {}, {}
    for vcm in (1.35, 1.8):
        plain[vcm] = estimates(sizing, spec, run_root / f"plain_{vcm}", ["tt"], offset=True, vcm=vcm)[0]
        wired[vcm] = estimates(sizing, spec, run_root / f"wired_{vcm}", ["tt"], offset=True, vcm=vcm, wiring=PROBE_WIRING)[0]
    return shifts, plain, wired


@pytest.mark.parametrize("vcm", [1.35, 1.8])
@pytest.mark.parametrize("pair", ["M5/M6", "M9/M10"])
def test_latch_sensitivity_against_the_split_and_the_probe(latch_terms_by_vcm, vcm, pair):
    shifts, plain, wired = latch_terms_by_vcm
    own = plain[vcm].terms["offset sensitivity"][pair]
    split = shifts[vcm][pair]["sensitivity"]
    with_wiring = wired[vcm].terms["offset sensitivity"][pair]
    probe = PROBE_SENSITIVITIES[vcm, pair]
    print(f"{pair} at vcm {vcm:g} V: first order {own:+.4f} against split {split:+.4f} (ratio {own / split:.3f}); "
          f"with the probe's wiring {with_wiring:+.4f} against the probe's {probe:.3f} (ratio {abs(with_wiring) / probe:.3f}); "
          f"gain {plain[vcm].terms['latch fire']['preamp gain']:.2f}")
    assert math.copysign(1, own) == math.copysign(1, split)
    assert 1 / LATCH_FACTOR < own / split < LATCH_FACTOR
    assert 1 / LATCH_FACTOR < abs(with_wiring) / probe < LATCH_FACTOR


def test_input_pair_shift_moves_the_offset_by_itself(split_and_terms):
    shifts, _ = split_and_terms
    print(f"M1 shifted by {shifts['M1/M2']['shift_mv']:g} mV: offset {shifts['M1/M2']['offset_mv']:.3f} mV")
    assert shifts["M1/M2"]["sensitivity"] == pytest.approx(1.0, abs=0.02)


NETLIST = """.subckt dtc inp inn clk outp outn vdd vss
XM1 dip inp tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=18
+ nf=6
XM5 lp ln ltop vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
.ends
"""


@pytest.mark.parametrize("device, kind, source", [
    ("M1", "nmos", "vshift_m1 inp_shift_m1 inp -0.01"),
    ("M5", "pmos", "vshift_m5 ln_shift_m5 ln 0.01"),
])
def test_shift_lowers_nmos_and_raises_pmos_gate(device, kind, source):
    text = shifted_netlist(NETLIST, device, 0.01, kind)
    print(text)
    assert source in text.splitlines()
    assert re.search(rf"^X{device} \S+ \w+_shift_{device.lower()} ", text, re.MULTILINE)


@pytest.mark.parametrize("text, device, kind, message", [
    (NETLIST, "M9", "nmos", "has 0 instances XM9"),
    (NETLIST + NETLIST, "M1", "nmos", "has 2 instances XM1"),
    (NETLIST, "M1", "resistor", "not nmos or pmos"),
])
def test_shift_of_a_missing_or_garbled_device_fails(text, device, kind, message):
    with pytest.raises(LlasizeError, match=message):
        shifted_netlist(text, device, 0.01, kind)


def test_cost_of_a_missing_netlist_fails(root, tmp_path):
    from llasize.comparator.cost import sample_cost

    with pytest.raises(LlasizeError, match="not found"):
        sample_cost(root, DESIGN, tmp_path / "nosuch.spice", [1], tmp_path)


def test_cost_of_one_schematic_sample(root, tmp_path):
    from llasize.comparator.cost import sample_cost

    seed, offset, decisions, seconds = sample_cost(root, DESIGN, root / "designs" / DESIGN / "dtc.spice", [1], tmp_path)[0]
    print(f"schematic, seed {seed}: vos_mv {offset:.3f}, {decisions:g} decisions, {seconds:.1f} CPU s")
    assert decisions == 20
