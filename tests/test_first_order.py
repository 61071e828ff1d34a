"""First-order estimate tests."""

import pytest

from llasize import LlasizeError
from llasize.comparator.first_order import estimates, node_capacitance, read_devices

SPEC = "specs/dtc_sky130.toml"


def test_missing_sizing_file_fails(root, tmp_path):
    with pytest.raises(LlasizeError) as caught:
        read_devices(tmp_path / "nosuch.toml")
    print(caught.value)
    assert "not found" in str(caught.value)


def test_garbled_sizing_file_fails(tmp_path):
    path = tmp_path / "sizing.toml"
    path.write_text("[[device]\nname = 'M1'\n")
    with pytest.raises(LlasizeError) as caught:
        read_devices(path)
    print(caught.value)
    assert "not valid TOML" in str(caught.value)


def test_sizing_without_the_pair_fails(root, tmp_path):
    text = (root / "designs/dtc_sky130/sizing.toml").read_text().replace('name = "M2"', 'name = "M2x"')
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(LlasizeError) as caught:
        read_devices(path)
    print(caught.value)
    assert "M2" in str(caught.value)


def test_unknown_corner_fails(root, tmp_path, in_root):
    with pytest.raises(LlasizeError) as caught:
        estimates(root / "designs/dtc_sky130/sizing.toml", SPEC, tmp_path, ["tt", "no_such_corner"])
    print(caught.value)
    assert "not all in" in str(caught.value)


def test_node_capacitance_sums_gates_drains_sources_and_load():
    devices = {
        "Ma": {"g": "x", "d": "y", "s": "vss"},
        "Mb": {"g": "y", "d": "x", "s": "x"},
    }
    values = {
        "Ma_cgg": 1.0, "Ma_capbd": 10.0, "Ma_cgdo": 100.0, "Ma_capbs": 1e3, "Ma_cgso": 1e4,
        "Mb_cgg": 2.0, "Mb_capbd": 20.0, "Mb_cgdo": 200.0, "Mb_capbs": 2e3, "Mb_cgso": 2e4,
    }
    x = node_capacitance("x", devices, values, 0.5)
    y = node_capacitance("y", devices, values, 0.5)
    outp = node_capacitance("outp", {"Mc": {"g": "a", "d": "outp", "s": "vss"}}, {"Mc_cgg": 0, "Mc_capbd": 1.0, "Mc_cgdo": 2.0}, 0.5)
    print(f"x {x}, y {y}, outp {outp}")
    assert x == 1.0 + 20.0 + 200.0 + 2e3 + 2e4
    assert y == 10.0 + 100.0 + 2.0
    assert outp == 3.5


def test_latch_fires_where_its_loop_gain_is_one(root, tmp_path):
    from llasize.comparator.first_order import latch_fire
    from llasize.kits import load_kit
    from llasize.spec import load_spec

    spec = load_spec(root / SPEC, root)
    corner = spec.corner("tt")
    fire = latch_fire(load_kit("sky130"), corner, read_devices(root / "designs/dtc_sky130/sizing.toml"), tmp_path)
    loop = (fire["m5_gm_fire"] + fire["m7_gm_fire"]) / (fire["m5_gds_fire"] + fire["m7_gds_fire"] + fire["m9_gds_fire"])
    print(f"fires at Di {fire['di_fire']:.3f} V, latch node {fire['l_fire']:.3f} V, loop gain {loop:.4f}")
    assert loop == pytest.approx(1.0, abs=0.01)
    assert corner.vdd / 4 < fire["di_fire"] < corner.vdd
    assert 0 < fire["l_fire"] < fire["ltop_fire"] < corner.vdd
