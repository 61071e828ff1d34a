"""ngspice runner tests."""

import math
import subprocess

import pytest

from llasize.kits import load_kit
from llasize.spec import load_spec
from llasize.spice import SpiceError, corner_models, models_include, run_deck, spiceinit_lines

# A 1 kOhm, 1 pF RC stepped at 1 ns, so tau is 1 ns
RC_DECK = """RC step response
v1 in 0 pulse(0 1 1n 1p 1p 1 2)
r1 in out 1k
c1 out 0 1p
.control
tran 1p 8n 0 1p
meas tran t63 when v(out)={level} rise=1
let tau_ns = (t63 - 1n) * 1e9
{extra}
.endc
.end
"""


def rc_deck(extra='echo "rc.tau_ns = $&tau_ns"', level=1 - math.exp(-1)):
    return RC_DECK.format(extra=extra, level=level)


def test_rc_time_constant(tmp_path):
    figures = run_deck(rc_deck(), tmp_path, expect=["rc.tau_ns"])
    print(f"tau = {figures['rc.tau_ns']} ns, hand value 1 ns")
    assert figures["rc.tau_ns"] == pytest.approx(1.0, rel=0.01)


def test_failed_measure_raises_though_exit_is_zero(tmp_path):
    deck = rc_deck(extra='echo "rc.steps = 1"', level=2.0)
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path, expect=["rc.steps"])
    print(caught.value)
    assert "failed measure" in str(caught.value)

    # Confirm that ngspice itself reports success on this deck
    status = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=tmp_path, capture_output=True).returncode
    assert status == 0


def test_error_line_raises(tmp_path):
    deck = rc_deck(extra='let bad = v(nosuch)\necho "rc.tau_ns = $&tau_ns"')
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path, expect=["rc.tau_ns"])
    print(caught.value)
    assert "error line" in str(caught.value)
    assert "exited with status" not in str(caught.value)


def test_nonzero_exit_raises(tmp_path):
    deck = rc_deck().replace("c1 out 0 1p", "x1 out 0 nosuch_cell")
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path)
    print(caught.value)
    assert "exited with status" in str(caught.value)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(SpiceError) as caught:
        run_deck(rc_deck(), tmp_path, expect=["rc.tau_ns", "rc.settle_ns"])
    print(caught.value)
    assert "figure rc.settle_ns not printed" in str(caught.value)


@pytest.mark.parametrize("printed", ["1.2.3", "", "fast", "nan"])
def test_garbled_figure_raises(tmp_path, printed):
    deck = rc_deck(extra=f'echo "rc.tau_ns = {printed}"')
    with pytest.raises(SpiceError) as caught:
        run_deck(deck, tmp_path, expect=["rc.tau_ns"])
    print(caught.value)
    assert "not a number" in str(caught.value)


def test_home_spiceinit_is_ignored(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text('echo "home.spiceinit = 1"\n')
    monkeypatch.setenv("HOME", str(home))
    figures = run_deck(rc_deck(), tmp_path / "run", expect=["rc.tau_ns"])
    assert "home.spiceinit" not in figures


def test_sg13g2_spiceinit_loads_every_osdi():
    kit = load_kit("sg13g2")
    lines = spiceinit_lines(kit)
    print("\n".join(lines))
    assert lines[0] == "set num_threads=1"
    loaded = [line for line in lines if line.startswith("osdi ")]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        assert any(line.endswith(f"/{model}'") for line in loaded), model


def test_sg13g2_rppd_and_mos_run(tmp_path):
    kit = load_kit("sg13g2")
    deck = (
        "rppd and nmos bias check\n"
        + models_include(kit, "tt", 27, res="typ")
        + "vr a 0 1\n"
        + "xr1 a 0 0 rppd w=0.5u l=2u\n"
        + "vd d 0 0.6\n"
        + "xm1 d d 0 0 sg13_lv_nmos w=1u l=0.13u\n"
        + ".control\nop\n"
        + "let r = -1 / i(vr)\nlet id = -i(vd)\n"
        + 'echo "check.r_ohm = $&r"\necho "check.id_a = $&id"\n'
        + ".endc\n.end\n"
    )
    figures = run_deck(deck, tmp_path, kit, expect=["check.r_ohm", "check.id_a"])
    print(figures)
    # Four squares of 260 Ohm plus the two heads
    assert 1000 < figures["check.r_ohm"] < 2000
    assert figures["check.id_a"] > 0


def test_models_include_sections():
    sky130 = models_include(load_kit("sky130"), "ss", -40, res="high", mismatch=True)
    sg13g2 = models_include(load_kit("sg13g2"), "ff", 125, res="bcs")
    print(sky130, sg13g2)
    assert sky130.splitlines()[0].endswith("sky130.lib.spice ss_mm")
    assert sky130.splitlines()[-1] == ".temp -40"
    assert [line.split()[-1] for line in sg13g2.splitlines()] == ["mos_ff", "res_bcs", "125"]
    with pytest.raises(SpiceError):
        models_include(load_kit("sg13g2"), "tt", 27, res="high")


def test_corner_models_follow_the_limits(root):
    spec = load_spec(root / "specs/dtc_sg13g2.toml", root)
    text = corner_models(load_kit("sg13g2"), spec.corner("ss_cold"), mismatch=True)
    print(text)
    assert [line.split()[-1] for line in text.splitlines()] == ["mos_ss_mismatch", "res_wcs_mismatch", "-40"]


@pytest.mark.parametrize("text, value", [
    ("1.5f", 1.5e-15), ("0.25fF", 0.25e-15), ("3e-16", 3e-16), ("300a", 3e-16),
    ("2meg", 2e6), ("2m", 2e-3), ("10ohm", 10.0), ("-1.0", -1.0),
])
def test_spice_number_reads_scale_suffixes(text, value):
    from llasize.spice import spice_number

    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1.0q", "f1", "", "1.2.3", "nan"])
def test_spice_number_refuses_what_is_not_a_value(text):
    from llasize.spice import spice_number

    assert spice_number(text) is None
