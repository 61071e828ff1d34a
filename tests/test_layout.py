"""Layout generator tests."""

import re
import tomllib
from pathlib import Path

import pytest

from llasize.layout import build_layout
from llasize.layout.devices import LayoutError

PROJECT = Path(__file__).resolve().parent.parent
SIZING = PROJECT / "designs" / "dtc_sky130" / "sizing.toml"
GRID = 0.005

# Mirror partners, p half first
DEVICE_PAIRS = {"M1": "M2", "M3": "M4", "M5": "M6", "M7": "M8", "M9": "M10", "M11": "M15", "M12": "M16", "M13": "M17", "M14": "M18"}
NET_PAIRS = {"inp": "inn", "dip": "din", "lp": "ln", "xp": "xn", "outp": "outn"}
CENTRED = ("Mtail1", "Mtail2", "M19", "M20")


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


@pytest.mark.parametrize("text, message", [(None, "not found"), ('[[device]]\nname = "M1\nw =\n', "not valid TOML")])
def test_unreadable_sizing_file(tmp_path, text, message):
    path = tmp_path / "sizing.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LayoutError, match=message) as caught:
        build_layout("sky130", "dtc", path, tmp_path / "out")
    print(caught.value)
    assert str(path) in str(caught.value)


def test_finger_below_kit_minimum(tmp_path):
    narrow = tmp_path / "narrow.toml"
    text = SIZING.read_text()
    narrowed = re.sub(r'(name = "M12"\n(?:.*\n)*?)w = [\d.]+', r"\g<1>w = 0.3", text, count=1)
    assert narrowed != text
    narrow.write_text(narrowed)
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


def test_matched_groups_share_a_centroid(device_map):
    for row in device_map["rows"]:
        print(f"row {row['name']}: {' '.join(row['order'])}")
        assert row["order"][0] == row["order"][-1] == "dummy"
    groups = {}
    for device in sizing_devices():
        if device.get("group"):
            groups.setdefault(device["group"], []).append(device["name"])
    pairs = 0
    for group, names in sorted(groups.items()):
        if len(names) != 2:
            continue
        first, second = (centroid([entry for entry in device_map["devices"] if entry["device"] == name]) for name in names)
        print(f"group {group}: {names[0]} at ({first[0]:.4f}, {first[1]:.4f}), {names[1]} at ({second[0]:.4f}, {second[1]:.4f})")
        assert abs(first[0] - second[0]) <= 0.01 and abs(first[1] - second[1]) <= 0.01
        pairs += 1
    assert pairs >= 1

    # Cross-couple the input pair over two rows
    orders = sorted(row["order"] for row in device_map["rows"] if row["group"] == "pair")
    assert orders == [["dummy", "M1", "M2", "dummy"], ["dummy", "M2", "M1", "dummy"]]


def test_halves_mirror_each_other(device_map):
    axis = device_map["axis_x"]

    def mirrored(box):
        return [2 * axis - box[2], box[1], 2 * axis - box[0], box[3]]

    def same(boxes, others):
        boxes, others = sorted(boxes), sorted(others)
        return len(boxes) == len(others) and all(abs(a - b) <= GRID + 1e-9 for box, other in zip(boxes, others) for a, b in zip(box, other))

    boxes = {}
    for entry in device_map["devices"]:
        boxes.setdefault(entry["device"], []).append(entry["box"])
    for left, right in DEVICE_PAIRS.items():
        print(f"{left} mirrored onto {right}: {len(boxes[left])} units")
        assert same([mirrored(box) for box in boxes[left]], boxes[right])
    for name in CENTRED:
        print(f"{name} mirrored onto itself: {len(boxes[name])} units")
        assert same([mirrored(box) for box in boxes[name]], boxes[name])
    assert same([mirrored(box) for box in boxes["dummy"]], boxes["dummy"])

    # Route each differential net as the mirror image of its partner
    for left, right in NET_PAIRS.items():
        for layer in ("tracks", "spines"):
            mine = device_map[layer].get(left, [])
            print(f"{left} {layer} mirrored onto {right}: {len(mine)} boxes")
            assert same([mirrored(box) for box in mine], device_map[layer].get(right, []))
        for net in (left, right):
            for box in device_map["tracks"][net]:
                assert box[0] >= axis - GRID or box[2] <= axis + GRID, f"a met2 track of {net} crosses the centre line"

    # Bridge the halves with equal lengths
    for left, right in NET_PAIRS.items():
        if left in device_map["bridges"]:
            one, other = device_map["bridges"][left], device_map["bridges"][right]
            print(f"bridges {left} {one} and {right} {other}")
            assert abs((one[2] - one[0]) - (other[2] - other[0])) <= GRID
            assert abs(one[0] + one[2] + other[0] + other[2] - 4 * axis) <= 2 * GRID


def test_ports_are_labelled_symmetrically(device_map):
    """A shared port is labelled on the centre line, because the port node is where the bench feeds the net, and a
    label off the line gives one half's devices a longer path through the rail wiring."""
    axis = device_map["axis_x"]
    labels = device_map["ports"]
    for port in ("vdd", "vss", "clk"):
        print(f"{port} labelled at {labels[port]}")
        assert abs(labels[port][0] - axis) <= GRID / 2
    for left, right in (("inp", "inn"), ("outp", "outn")):
        print(f"{left} at {labels[left]}, {right} at {labels[right]}")
        assert abs(labels[left][0] + labels[right][0] - 2 * axis) <= GRID / 2
        assert labels[left][1] == labels[right][1]


def test_dummies_sit_on_their_rail(device_map):
    rails = {device["type"]: device["b"] for device in sizing_devices()}
    dummies = [entry for entry in device_map["devices"] if entry["dummy"]]
    for entry in dummies:
        print(f"dummy in row {entry['row']}: {entry['nets']}")
        assert set(entry["nets"].values()) == {rails[entry["type"]]}
        assert set(entry["nets"]) == {"g", "s", "d"}
    assert len(dummies) == 2 * len(device_map["rows"])


def test_low_threshold_length_below_kit_minimum(tmp_path):
    short = tmp_path / "short.toml"
    text = SIZING.read_text()
    shortened = re.sub(r'(name = "M1"\n(?:.*\n)*?type = "nmos"\n)((?:.*\n)*?)l = [\d.]+', r'\g<1>vt = "lvt"\n\g<2>l = 0.3', text, count=1)
    assert 'vt = "lvt"' in shortened and "l = 0.3\n" in shortened
    short.write_text(shortened)
    with pytest.raises(LayoutError, match="below the kit minimum") as caught:
        build_layout("sky130", "dtc", short, tmp_path / "out")
    print(caught.value)
    assert "M1" in str(caught.value) and "0.35" in str(caught.value)


def test_low_threshold_pair_gets_one_marker_per_row(tmp_path):
    import klayout.db as db

    from llasize.kits import load_kit

    text = SIZING.read_text()
    for name in ("M1", "M2"):
        text = re.sub(rf'(name = "{name}"\n(?:.*\n)*?type = "nmos"\n)', r'\g<1>vt = "lvt"\n', text, count=1)
    sizing = tmp_path / "lvt.toml"
    sizing.write_text(text)
    gds, device_map = build_layout("sky130", "dtc", sizing, tmp_path / "out")

    # Check that the marker covers every pair unit and its dummies and nothing else
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layer = layout.find_layer(*load_kit("sky130")["layers"]["lvtn"])
    marker = db.Region(top.begin_shapes_rec(layer)).merged()
    print(f"lvtn: {marker.count()} merged boxes")
    for device in device_map["devices"]:
        x1, y1, x2, y2 = device["diff"]
        inside = marker.interacting(db.Region(db.Box(int(x1 * 1000), int(y1 * 1000), int(x2 * 1000), int(y2 * 1000)))).count() > 0
        assert inside == (device["group"] == "pair"), f"{device['device']} in {device['group'] or 'no group'}"


@pytest.mark.parametrize("table, message", [
    ("[layout.weights]\nnowhere = 1.0\n", "no net of the devices"),
    ("[layout.weights]\ndip = -0.5\n", "not a weight of 0 or more"),
    ("[layout.weights]\ndip = true\n", "not a weight of 0 or more"),
    ("[layout]\nweights = 3\n", "must be a table"),
])
def test_bad_layout_weights_fail(tmp_path, table, message):
    text = re.sub(r"\[layout\.weights\]\n(?:\w+ = [\d.]+\n)+", "", SIZING.read_text())
    sizing = tmp_path / "weights.toml"
    sizing.write_text(text.replace("# Devices:", table + "\n# Devices:", 1))
    with pytest.raises(LayoutError, match=message):
        build_layout("sky130", "dtc", sizing, tmp_path / "out")


def test_layout_weight_holds_for_both_halves_of_a_pair():
    from llasize.layout.devices import layout_weights, read_sizing
    from llasize.layout.symmetry import Mirror

    data, devices = read_sizing(SIZING)
    weights = layout_weights(data, devices, SIZING)
    mirror = Mirror(devices, weights)
    for net, partner in NET_PAIRS.items():
        assert mirror.weight(net) == mirror.weight(partner)
    assert mirror.weight("dip") == weights["dip"] and mirror.weight("clkb") == weights["clkb"]
    # Nets without a weight keep the default: 3 / (1 + level^2) behind the pair, 0.3 elsewhere, 0 on the rails
    assert mirror.weight("outp") == pytest.approx(0.3)
    assert mirror.weight("inp") == pytest.approx(0.3)
    assert mirror.weight("vss") == 0.0
    bare = Mirror(devices)
    assert (bare.weight("dip"), bare.weight("lp"), bare.weight("xp")) == (3.0, 1.5, 0.6)


def test_even_finger_unit_has_its_sources_outside(tmp_path):
    import klayout.db as db

    # Draw the pair with two fingers per unit, so that each unit is one cell of two fingers
    text = SIZING.read_text()
    for name in ("M1", "M2"):
        text = re.sub(rf'(name = "{name}"\n(?:.*\n)*?)w = [\d.]+\n((?:.*\n)*?)nf = \d+', r"\g<1>w = 12.0\n\g<2>nf = 4", text, count=1)
    sizing = tmp_path / "pair12.toml"
    sizing.write_text(text)
    gds, _ = build_layout("sky130", "dtc", sizing, tmp_path / "out")

    # Find the source strips by their met1, which covers the whole strip, and the drain by its one contact
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("nmos_w3_l0p35_f2_sds")
    assert cell is not None, "no cell nmos_w3_l0p35_f2_sds in the layout"
    diffusion = db.Region(cell.begin_shapes_rec(layout.find_layer(65, 20))).bbox()
    strips = sorted((box for box in (shape.bbox() for shape in cell.each_shape(layout.find_layer(68, 20)))
                     if box.bottom < diffusion.top and box.top > diffusion.bottom), key=lambda box: box.left)
    covered = [round(box.height() / diffusion.height(), 2) for box in strips]
    print(f"met1 over the diffusion, left to right, as a fraction of its height: {covered}")
    assert len(strips) == 3
    assert covered[0] > 0.9 and covered[2] > 0.9 and covered[1] < 0.5


def test_outer_source_needs_its_kit_options(tmp_path):
    from llasize.kits import load_kit
    from llasize.layout.cells import write_jobs
    from llasize.layout.devices import UnitCell

    units = [UnitCell("nmos", 3.0, 0.35, 2, False), UnitCell("nmos", 3.0, 0.35, 3, False), UnitCell("nmos", 1.0, 0.15, 2, True)]
    assert [unit.outer_source for unit in units] == [True, False, False]
    kit = load_kit("sky130")
    path, names = write_jobs(units, kit, tmp_path)
    print(path.read_text())
    assert names == ["nmos_w1_l0p15_f1", "nmos_w3_l0p35_f2_sds", "nmos_w3_l0p35_f3"]
    assert "viasrc +1 viadrn 100" in next(line for line in path.read_text().splitlines() if "_sds" in line)
    del kit["magic"]["unit_options_outer_source"]
    with pytest.raises(LayoutError, match="no unit_options_outer_source"):
        write_jobs(units, kit, tmp_path)
