# Deliberate test bug: opens the latch's cross-coupled net ln in the built GDS.
# It deletes the metal 2 of one ln track, so the layout no longer joins the
# M5 and M7 gates to the M6, M8 and M10 drains there, and lvs must fail.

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
    tracks = device_map.get("tracks", {}).get(NET)
    if not tracks:
        print(f"cut_latch_net: no {NET} track in {folder / 'device_map.json'}", file=sys.stderr)
        return 1

    # Delete every metal 2 shape that lies on the first track
    kit = load_kit(device_map["kit"])
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    layer = layout.find_layer(*kit["layers"]["met2"])
    x1, y1, x2, y2 = tracks[0]
    track = db.DBox(x1, y1, x2, y2).enlarged(0.0, 0.1)
    doomed = [shape for shape in top.shapes(layer).each() if track.contains(shape.dbbox().p1) and track.contains(shape.dbbox().p2)]
    for shape in doomed:
        top.shapes(layer).erase(shape)
    layout.write(str(gds))
    print(f"cut_latch_net: erased {len(doomed)} metal 2 shapes of {NET} at y = {(y1 + y2) / 2:.3f} um")
    return 0 if doomed else 1


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
