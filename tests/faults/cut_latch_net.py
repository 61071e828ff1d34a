# Deliberate test bug: opens the latch's cross-coupled net ln in the built GDS.
# It deletes the metal 4 wire on which ln crosses the centre line, so the layout
# no longer joins the M5 and M7 gates to the M6, M8 and M10 drains, and lvs must fail.

import json
import sys
from pathlib import Path

import klayout.db as db

from llasize.kits import load_kit

NET = "ln"


def main(folder="build/dtc_sky130"):
    folder = Path(folder)
    gds = folder / "dtc.gds"
    device_map = json.loads((folder / "device_map.json").read_text())
    crossing = device_map.get("bridges", {}).get(NET)
    if not crossing:
        print(f"cut_latch_net: no {NET} crossing in {folder / 'device_map.json'}", file=sys.stderr)
        return 1

    # Delete every metal 4 shape that lies on the crossing
    kit = load_kit(device_map["kit"])
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layer = layout.find_layer(*kit["layers"]["met4"])
    x1, y1, x2, y2 = crossing
    wire = db.DBox(x1, y1, x2, y2).enlarged(0.01, 0.01)
    doomed = [shape for shape in top.shapes(layer).each() if wire.contains(shape.dbbox().p1) and wire.contains(shape.dbbox().p2)]
    for shape in doomed:
        top.shapes(layer).erase(shape)
    layout.write(str(gds))
    print(f"cut_latch_net: erased {len(doomed)} metal 4 shapes of {NET} at y = {(y1 + y2) / 2:.3f} um")
    return 0 if doomed else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
