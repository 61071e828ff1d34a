"""Layout generator tests."""

import tomllib
from pathlib import Path

import pytest

from llasize.layout import build_layout
from llasize.layout.devices import LayoutError

PROJECT = Path(__file__).resolve().parent.parent
SIZING = PROJECT / "designs" / "dtc_sky130" / "sizing.toml"


def sizing_devices():
    with SIZING.open("rb") as handle:
        return tomllib.load(handle)["device"]


def centroid(entries):
    xs = [(entry["diff"][0] + entry["diff"][2]) / 2 for entry in entries]
    ys = [(entry["diff"][1] + entry["diff"][3]) / 2 for entry in entries]
    return sum(xs) / len(xs), sum(ys) / len(ys)


@pytest.fixture(scope="module")
def device_map(tmp_path_factory):
    """Device map of the block drawn once from its sizing file."""
    output = tmp_path_factory.mktemp("layout")
    print(f"drawing dtc into {output}")
    gds, drawn = build_layout("sky130", "dtc", SIZING, output, log=print)
    assert gds.is_file()
    return drawn


def test_missing_sizing_file(tmp_path):
    missing = tmp_path / "absent.toml"
    with pytest.raises(LayoutError, match="does not exist") as caught:
        build_layout("sky130", "dtc", missing, tmp_path / "out")
    print(caught.value)
    assert str(missing) in str(caught.value)


def test_garbled_sizing_file(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[device]]\nname = "M1\nw =\n')
    with pytest.raises(LayoutError, match="not valid TOML") as caught:
        build_layout("sky130", "dtc", garbled, tmp_path / "out")
    print(caught.value)
    assert str(garbled) in str(caught.value)


def test_finger_below_kit_minimum(tmp_path):
    narrow = tmp_path / "narrow.toml"
    text = SIZING.read_text()
    assert 'name = "M12"' in text and "w = 0.42" in text
    narrow.write_text(text.replace("w = 0.42", "w = 0.3", 1))
    with pytest.raises(LayoutError, match="below the kit minimum") as caught:
        build_layout("sky130", "dtc", narrow, tmp_path / "out")
    print(caught.value)
    assert "M12" in str(caught.value)


def test_map_holds_every_device(device_map):
    drawn = {}
    for entry in device_map["devices"]:
        if not entry["dummy"]:
            drawn[entry["device"]] = drawn.get(entry["device"], 0) + 1
    for device in sizing_devices():
        print(f"{device['name']}: {drawn.get(device['name'], 0)} of {device.get('units', 1)} units drawn")
        assert drawn.get(device["name"]) == device.get("units", 1)
    assert len(drawn) == len(sizing_devices())
    print(f"area {device_map['area_um2']} um2")


def test_matched_rows_share_a_centroid(device_map):
    pairs = 0
    for row in device_map["rows"]:
        entries = [entry for entry in device_map["devices"] if entry["row"] == row["name"] and not entry["dummy"]]
        names = sorted({entry["device"] for entry in entries})
        print(f"row {row['name']}: {' '.join(row['order'])}")
        assert row["order"][0] == row["order"][-1] == "dummy"
        if len(names) != 2:
            continue
        first, second = (centroid([entry for entry in entries if entry["device"] == name]) for name in names)
        print(f"  {names[0]} at ({first[0]:.4f}, {first[1]:.4f}), {names[1]} at ({second[0]:.4f}, {second[1]:.4f})")
        assert abs(first[0] - second[0]) <= 0.01 and abs(first[1] - second[1]) <= 0.01
        pairs += 1
    pair = next(row for row in device_map["rows"] if row["name"] == "pair")
    assert pair["order"] == ["dummy", "M1", "M2", "M2", "M1", "dummy"]
    assert pairs >= 1


def test_dummies_sit_on_their_rail(device_map):
    rails = {device["type"]: device["b"] for device in sizing_devices()}
    dummies = [entry for entry in device_map["devices"] if entry["dummy"]]
    for entry in dummies:
        print(f"dummy in row {entry['row']}: {entry['nets']}")
        assert set(entry["nets"].values()) == {rails[entry["type"]]}
        assert set(entry["nets"]) == {"g", "s", "d"}
    assert len(dummies) == 2 * len(device_map["rows"])
