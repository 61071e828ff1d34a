"""First-order estimate tests."""

import math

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
        "Mb": {"g": "y", "d": "x", "s": "w"},
        "Md": {"g": "w", "d": "w", "s": "x"},
    }
    values = {
        "Ma_cgg": 1.0, "Ma_capbd": 10.0, "Ma_cgdo": 100.0, "Ma_capbs": 1e3, "Ma_cgso": 1e4,
        "Mb_cgg": 2.0, "Mb_capbd": 20.0, "Mb_cgdo": 200.0, "Mb_capbs": 2e3, "Mb_cgso": 2e4,
        "Md_cgg": 3.0, "Md_capbd": 30.0, "Md_cgdo": 300.0, "Md_capbs": 3e3, "Md_cgso": 3e4,
    }
    x = node_capacitance("x", devices, values, 0.5)
    y = node_capacitance("y", devices, values, 0.5)
    outp = node_capacitance("outp", {"Mc": {"g": "a", "d": "outp", "s": "vss"}}, {"Mc_cgg": 0, "Mc_capbd": 1.0, "Mc_cgdo": 2.0}, 0.5)
    print(f"x {x}, y {y}, outp {outp}")
    assert x == 1.0 + 20.0 + 200.0 + 3e3 + 3e4
    assert y == 10.0 + 100.0 + 2.0
    assert outp == 3.5


def test_latch_fires_where_its_loop_gain_is_one_and_takes_over_below(root, tmp_path):
    from llasize.comparator.first_order import latch_fire
    from llasize.kits import load_kit
    from llasize.spec import load_spec

    spec = load_spec(root / SPEC, root)
    corner = spec.corner("tt")
    fire = latch_fire(load_kit("sky130"), corner, read_devices(root / "designs/dtc_sky130/sizing.toml"), tmp_path)
    loop = (fire["m5_gm_fire"] + fire["m7_gm_fire"]) / (fire["m5_gds_fire"] + fire["m7_gds_fire"] + fire["m9_gds_fire"])
    print(f"fires at Di {fire['di_fire']:.3f} V, latch node {fire['l_fire']:.3f} V, loop gain {loop:.4f}; takes over at Di {fire['di_takeover']:.3f} V")
    assert loop == pytest.approx(1.0, abs=0.01)
    assert corner.vdd / 4 < fire["di_takeover"] < fire["di_fire"] < corner.vdd
    assert 0 < fire["l_fire"] < fire["ltop_fire"] < corner.vdd


# Preamp gain when the latch fires

def uniform_tables(current, gm, gds, step=0.01, vcm=1.0, top=2.0, tail=None):
    """Pair tables with the same current, gm and gds everywhere, and a tail network that sinks tail(v)."""
    from llasize.comparator.first_order import grid_value  # noqa: F401
    count_s, count_d = round(vcm / step) + 1, round(top / step) + 1
    pair = [[i * step, j * step, current, gm, gds] for j in range(count_d) for i in range(count_s)]
    rows = [[k * step, tail(k * step) if tail else 2 * current] for k in range(count_d)]
    return {"pair": pair, "tail": rows, "step": step, "count_s": count_s, "count_d": count_d, "vcm": vcm,
            "chosen": ["Mtail1"], "nets": ["tail"], "reset": {}}


def test_integrated_gain_of_a_constant_current_pair_is_gm_over_id_times_the_fall():
    from llasize.comparator.first_order import integrated_gain

    # A pair at 10 uA each with gm/ID 20 /V discharges 10 fF by 0.5 V, so the gain is 20 x 0.5
    tables = uniform_tables(10e-6, 200e-6, 0.0)
    gain, time = integrated_gain(tables, 10e-15, 20e-15, 1.8, 0.5, 1.3)
    print(f"gain {gain:.3f}, time {time * 1e12:.1f} ps")
    assert gain == pytest.approx(10.0, rel=0.01)
    assert time == pytest.approx(500e-12, rel=0.01)


def test_output_conductance_holds_the_gain_at_gm_over_gds():
    from llasize.comparator.first_order import integrated_gain

    # gds = gm / 4 settles the gain towards 4 with a time constant of C/gds, where gm/ID of 40 over
    # a 0.5 V fall would reach 20
    tables = uniform_tables(2e-6, 80e-6, 20e-6)
    gain, time = integrated_gain(tables, 10e-15, 20e-15, 1.8, 0.5, 1.3)
    expected = 4 * (1 - math.exp(-time * 20e-6 / 10e-15))
    print(f"gain {gain:.4f}, expected {expected:.4f} after {time * 1e12:.0f} ps")
    assert gain == pytest.approx(expected, rel=0.002)


def test_a_tail_that_holds_the_pair_off_never_fires():
    from llasize.comparator.first_order import INTEGRATION_LIMIT_S, integrated_gain

    tables = uniform_tables(1e-9, 1e-8, 0.0)
    gain, time = integrated_gain(tables, 10e-15, 20e-15, 1.8, 0.5, 1.3)
    print(f"gain {gain}, time {time}; limit {INTEGRATION_LIMIT_S * 1e9:g} ns")
    assert gain is None and time is None


def test_bilinear_table_value_between_grid_points():
    from llasize.comparator.first_order import grid_value

    tables = uniform_tables(1.0, 0.0, 0.0)
    for row in tables["pair"]:
        row[2] = 3 * row[0] + 5 * row[1]
    value = grid_value(tables, 0.123, 1.456, 2)
    print(f"value {value:.6f}")
    assert value == pytest.approx(3 * 0.123 + 5 * 1.456, rel=1e-9)


@pytest.mark.parametrize("text", ["", " 0.0 1.0 0.0\n", " 0.0 1.0 0.0 x\n"])
def test_garbled_or_empty_table_fails(tmp_path, text):
    from llasize.comparator.first_order import read_table

    path = tmp_path / "tail.txt"
    path.write_text(text)
    with pytest.raises(LlasizeError) as caught:
        read_table(path, 2)
    print(caught.value)
    with pytest.raises(LlasizeError, match="was not written"):
        read_table(tmp_path / "nosuch.txt", 2)


def test_capacitor_device_adds_its_channel_to_its_node():
    devices = {"Mc": {"g": "vdd", "d": "ct", "s": "ct"}}
    values = {"Mc_cgg": 100.0, "Mc_capbd": 1.0, "Mc_cgdo": 2.0, "Mc_capbs": 3.0, "Mc_cgso": 4.0}
    total = node_capacitance("ct", devices, values, 0.0)
    print(f"ct {total}")
    assert total == 1.0 + 2.0 + 3.0 + 4.0 + (100.0 - 2.0 - 4.0)


def test_tail_network_of_each_preamp_form(root):
    from llasize.comparator.first_order import tail_network
    from llasize.comparator.studies.variants import read_study, variant_sizing
    from llasize.sizing import read_sizing

    study = read_study(root / "designs/dtc_sky130/variants/study.toml")
    base = read_sizing(root / study["base"])
    expected = {"committed": (["Mtail1"], ["tail"]), "bias_tail": (["Mtail1", "Mcs", "Mbn", "Mbp"], ["tail", "tsw", "vb"]),
                "cap_tail": (["Mtail1", "Mct", "Mrst"], ["ct", "tail"])}
    for entry in study["variant"]:
        if entry["name"] in expected:
            devices = {device["name"]: device for device in variant_sizing(base, entry)["device"]}
            chosen, nets = tail_network(devices)
            print(f"{entry['name']}: {chosen} on {nets}")
            assert sorted(chosen) == sorted(expected[entry["name"]][0])
            assert nets == expected[entry["name"]][1]


def test_latch_that_its_input_devices_cannot_hold_fails(root, tmp_path):
    from llasize.comparator.first_order import latch_fire
    from llasize.kits import load_kit
    from llasize.spec import load_spec

    # M9 and M10 at W 0.42, L 1 cannot hold the latch nodes low against the latch tail with Di at vdd
    devices = read_devices(root / "designs/dtc_sky130/sizing.toml")
    for name in ("M9", "M10"):
        devices[name] = dict(devices[name], w=0.42, l=1.0)
    corner = load_spec(root / SPEC, root).corner("tt")
    with pytest.raises(LlasizeError, match="do not hold the latch in reset") as caught:
        latch_fire(load_kit("sky130"), corner, devices, tmp_path)
    print(caught.value)


def test_switched_node_shares_the_pair_charge_with_the_tail():
    from llasize.comparator.first_order import integrated_gain

    # A 1 mS switch joins the tail (10 fF) to a 100 fF node, and the pair's 20 uA ends on the two of them
    tables = uniform_tables(10e-6, 200e-6, 0.0)
    step, count = 0.02, round(2.0 / 0.02) + 1
    tables |= {"network_step": step, "count_n": count, "switched": "ct",
               "tail": [[i * step, j * step, 1e-3 * (i - j) * step, -1e-3 * (i - j) * step] for j in range(count) for i in range(count)]}
    final = {}
    gain, time = integrated_gain(tables, 10e-15, 10e-15, 1.8, 0.5, 1.3, c_switched=100e-15, switched_start=0.0, final=final)
    charge = 10e-15 * final["tail"] + 100e-15 * final["switched"]
    print(f"gain {gain:.3f}, time {time * 1e12:.1f} ps, tail {final['tail']:.4f} V, switched {final['switched']:.4f} V")
    assert gain == pytest.approx(10.0, rel=0.01)
    assert charge == pytest.approx(10e-15 * 0.5 + 20e-6 * time, rel=0.01)
    assert final["tail"] - final["switched"] == pytest.approx(20e-6 / 1e-3 * 100 / 110, rel=0.05)


def test_switched_node_of_each_preamp_form(root):
    from llasize.comparator.first_order import switched_node, tail_network
    from llasize.comparator.studies.variants import read_study, variant_sizing
    from llasize.sizing import read_sizing

    study = read_study(root / "designs/dtc_sky130/variants/study.toml")
    base = read_sizing(root / study["base"])
    expected = {"committed": None, "bias_tail": "tsw", "cap_tail": "ct", "cap_tail41": "ct"}
    for entry in study["variant"]:
        if entry["name"] in expected:
            devices = {device["name"]: device for device in variant_sizing(base, entry)["device"]}
            found = switched_node(devices, tail_network(devices)[0])
            print(f"{entry['name']}: {found}")
            assert found == expected[entry["name"]]
    devices = {"Ma": {"d": "tail", "g": "clk", "s": "x", "b": "vss"}, "Mb": {"d": "tail", "g": "clk", "s": "y", "b": "vss"}}
    with pytest.raises(LlasizeError, match="the model takes one"):
        switched_node(devices, ["Ma", "Mb"])
