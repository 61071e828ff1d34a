"""Layout balance study: sizing changes, netlist edits and the judgement of each sizing."""

from pathlib import Path

import pytest

from llasize.layout.studies.balance import (STUDY, StudyError, changed_sizing, estimate_netlist, extracted_fingers, judge,
                                            main, parasitic_variant, read_study, series_resistor, shifted_extracted, systematic_figures, worst)

PROJECT = Path(__file__).resolve().parent.parent
SIZING = PROJECT / "designs" / "dtc_sky130" / "sizing.toml"
BRIDGE = PROJECT / "tests" / "cases" / "wiring" / "bridge.spice"
BRIDGE_SIZING = PROJECT / "tests" / "cases" / "wiring" / "bridge.toml"

SCHEMATIC = """* two-device cell
.subckt dtc inp inn vdd vss
XM1 dip inp tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=18 nf=6
XM2 din inn tail vss sky130_fd_pr__nfet_01v8 L=0.35 W=18 nf=6
.ends
"""


def test_committed_study_reads():
    design, entries = read_study(STUDY)
    names = [entry["name"] for entry in entries]
    print(f"{design}: {', '.join(names)}")
    assert design == "dtc_sky130"
    assert names[0] == "committed" and len(names) == 4


@pytest.mark.parametrize("text, message", [
    (None, "study file .* not found"),
    ('design = "dtc_sky130"\n[[sizing]\nname = "a"\n', "not valid TOML"),
    ('design = "dtc_sky130"\n', "needs 'sizing'"),
    ('[[sizing]]\nname = "a"\n', "needs 'design'"),
    ('design = "dtc_sky130"\n[[sizing]]\nname = "a"\n[[sizing]]\nname = "a"\n', "its own name"),
    ('design = "dtc_sky130"\n[[sizing]]\nname = "a b"\n', "its own name"),
])
def test_missing_or_garbled_study_fails(tmp_path, text, message):
    path = tmp_path / "study.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(StudyError, match=message) as caught:
        read_study(path)
    print(caught.value)


def test_sizing_change_sets_only_the_named_fields():
    text = SIZING.read_text()
    changed = changed_sizing(text, {"M1": {"w": 12.0, "nf": 4}, "M9": {"l": 0.2}})
    blocks = {block.split('name = "')[1].split('"')[0]: block for block in changed.split("[[device]]")[1:]}
    print(blocks["M1"])
    assert "w = 12.0" in blocks["M1"] and "nf = 4" in blocks["M1"]
    assert "l = 0.2\n" in blocks["M9"]
    assert blocks["M2"] in text
    assert changed.count("\n") == text.count("\n")
    assert changed_sizing(text, None) == text


@pytest.mark.parametrize("changes, message", [
    ({"M99": {"w": 1.0}}, "no device M99"),
    ({"M1": {"g": "inn"}}, "g of M1 is not a size"),
])
def test_bad_sizing_change_fails(changes, message):
    with pytest.raises(StudyError, match=message):
        changed_sizing(SIZING.read_text(), changes)


def test_estimate_adds_one_capacitor_per_signal_net():
    text = estimate_netlist(SCHEMATIC, {"tail": 1.25, "dip": 0.5, "vdd": 3.0, "vss": 2.0})
    print(text)
    lines = text.splitlines()
    assert "Cwire_dip dip vss 0.5000f" in lines and "Cwire_tail tail vss 1.2500f" in lines
    assert not any(line.startswith(("Cwire_vdd", "Cwire_vss")) for line in lines)
    assert lines.index("Cwire_tail tail vss 1.2500f") < lines.index(".ends")


@pytest.mark.parametrize("schematic, wiring, message", [
    (SCHEMATIC.replace(".ends\n", ""), {"dip": 0.5}, "no .ends"),
    (SCHEMATIC + SCHEMATIC, {"dip": 0.5}, "holds 2 subcircuits"),
    (SCHEMATIC, {"vdd": 1.0}, "no capacitance to add"),
])
def test_bad_estimate_fails(schematic, wiring, message):
    with pytest.raises(StudyError, match=message):
        estimate_netlist(schematic, wiring)


@pytest.mark.parametrize("kind, source", [("nmos", "-0.005"), ("pmos", "0.005")])
def test_shift_reaches_every_finger_with_the_gate_source_of_its_type(kind, source):
    fingers = extracted_fingers(BRIDGE, BRIDGE_SIZING)
    assert len(fingers["M2"]) == 2
    text = shifted_extracted(BRIDGE.read_text(), fingers["M2"], "M2", 5e-3, kind)
    shifts = [line for line in text.splitlines() if line.startswith("vshift_m2")]
    print("\n".join(shifts))
    assert shifts == [f"vshift_m2_0 inn_shift0 inn {source}", f"vshift_m2_1 inn_shift1 inn {source}"]
    assert "X3 tail__s4 inn_shift1 din__f2 vss" in text


def test_shift_of_a_finger_not_in_the_netlist_fails():
    fingers = extracted_fingers(BRIDGE, BRIDGE_SIZING)["M1"]
    text = BRIDGE.read_text().replace("X1 dip__f2 inp tail__s2", "X1 dip__f2 inp tail__s9")
    with pytest.raises(StudyError, match="shifted 1 of the 2 fingers of M1"):
        shifted_extracted(text, fingers, "M1", 5e-3, "nmos")


def test_series_resistor_goes_into_one_terminal():
    text = series_resistor(SCHEMATIC, "M1", "s", 20)
    print(text)
    assert "XM1 dip inp tail_series_m1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=18 nf=6" in text
    assert "rseries_m1 tail_series_m1 tail 20" in text
    assert "XM2 din inn tail vss" in text
    with pytest.raises(StudyError, match="0 instances XM7"):
        series_resistor(SCHEMATIC, "M7", "s", 20)


@pytest.mark.parametrize("values, expected", [([0.1, -0.2], -0.2), ([-0.2, 0.1], -0.2), ([0.2, -0.1], 0.2), ([-0.1, 0.2], 0.2)])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert worst(values, "test") == expected


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no test"):
        worst([], "test")


def judged(offset=0.0, ratio=1.0, pair="M9/M10", error=""):
    nominal = {("tt", 1.8): offset, ("ss_cold", 0.81): 0.0}
    decisions = {"tt": ((1.0, 1.1), ""), "ff_hot": (None, error) if error else ((0.8, 0.9), "")}
    sensitivities = {(pair, 1.8): {"extracted": 0.1 * ratio, "estimate": 0.1}, ("M1/M2", 1.8): {"extracted": 1.0, "estimate": 1.0}}
    return judge(nominal, decisions, sensitivities)


@pytest.mark.parametrize("offset, passes", [(0.29, True), (-0.29, True), (0.31, False), (-0.31, False)])
def test_offset_limit(offset, passes):
    reasons = judged(offset=offset)
    print(reasons)
    assert (reasons == []) == passes


@pytest.mark.parametrize("ratio, passes", [(1.09, True), (0.91, True), (1.11, False), (0.89, False)])
def test_sensitivity_ratio_limit(ratio, passes):
    reasons = judged(ratio=ratio)
    print(reasons)
    assert (reasons == []) == passes


def test_unjudged_pair_and_wrong_decision():
    assert judged(ratio=2.0, pair="M3/M4") == []
    reasons = judged(error="wrong decision at 1 mV")
    assert reasons == ["decision at ff_hot: wrong decision at 1 mV"]


def test_failed_offset_run_is_a_reason():
    reasons = judge({("tt", None): StudyError("no decision")}, {}, {})
    assert reasons == ["no offset at tt (no decision)"]


def test_systematic_figures_by_common_mode():
    log = "vicm_v = 1.350000e+00\nvsys_mv = 1.000000e-02\nvsearch_mv = 0.0\nvicm_v = 9.0e-01\nvsys_mv = -2.0e-02\n"
    assert systematic_figures(log) == {1.35: 0.01, 0.9: -0.02}


@pytest.mark.parametrize("log", ["", "vicm_v = 1.35\nvicm_v = 0.9\nvsys_mv = 0.01\n"])
def test_systematic_figures_missing_or_unpaired_fail(log):
    with pytest.raises(StudyError, match="printed"):
        systematic_figures(log)


def test_per_ohm_needs_a_resistance_above_zero(capsys):
    assert main(["--per-ohm", "0"]) == 2
    assert "above zero" in capsys.readouterr().err


PARASITICS = "R1 dip dip__a 5\nC1 dip__a din__b 1f\nC2 dip tail 2f\nC3 dip vss 3f\n"


@pytest.mark.parametrize("variant, expected", [
    ("extracted", PARASITICS),
    ("resistors shorted", "R1 dip dip__a 1m\nC1 dip__a din__b 1f\nC2 dip tail 2f\nC3 dip vss 3f\n"),
    ("couplings grounded", "R1 dip dip__a 5\nC1_p dip__a vss 1f\nC1_n din__b vss 1f\nC2_p dip vss 2f\nC2_n tail vss 2f\nC3 dip vss 3f\n"),
    ("dip-din coupling grounded", "R1 dip dip__a 5\nC1_p dip__a vss 1f\nC1_n din__b vss 1f\nC2 dip tail 2f\nC3 dip vss 3f\n"),
    ("both", "R1 dip dip__a 1m\nC1_p dip__a vss 1f\nC1_n din__b vss 1f\nC2_p dip vss 2f\nC2_n tail vss 2f\nC3 dip vss 3f\n"),
])
def test_parasitic_variants(variant, expected):
    assert parasitic_variant(PARASITICS, variant) == expected


def test_unknown_parasitic_variant_fails():
    with pytest.raises(StudyError, match="no parasitic variant"):
        parasitic_variant(PARASITICS, "capacitors removed")
