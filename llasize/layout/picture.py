# Picture of a built layout, drawn by KLayout with the kit's layer colours

import argparse
import sys
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import load_kit

# Layers drawn in the picture, bottom to top; the rest (implants, markers, pins) would hide the devices.
SHOWN = ("nwell", "diff", "tap", "poly", "licon", "li1", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4")


class PictureError(LlasizeError):
    pass


def render(kit_name, gds, out, width=900, shown=SHOWN):
    """Draw the top cell of gds into out, width pixels wide, with the kit's colours and only the shown layers."""
    import klayout.db as db
    import klayout.lay as lay

    kit = load_kit(kit_name)
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}")
    properties = kit.get("klayout", {}).get("layer_properties")
    if not properties or not Path(properties).is_file():
        raise PictureError(f"kit {kit_name} names no KLayout layer properties file that exists: {properties}")
    wanted = set()
    for name in shown:
        if name not in kit["layers"]:
            raise PictureError(f"kit {kit_name} has no layer {name}")
        wanted.add(tuple(kit["layers"][name]))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    try:
        index = view.load_layout(str(gds), True)
    except RuntimeError as error:
        raise PictureError(f"KLayout cannot read {gds}: {error}") from None
    view.load_layer_props(properties)
    view.max_hier()
    drawn = 0
    cursor = view.begin_layers()
    while not cursor.at_end():
        node = cursor.current()
        visible = (node.source_layer, node.source_datatype) in wanted
        node.visible = visible
        drawn += visible
        cursor.next()
    if not drawn:
        raise PictureError(f"no layer of {', '.join(shown)} is in the layer properties {properties}")
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    if box.empty():
        raise PictureError(f"{gds} has an empty top cell")
    height = max(1, round(width * box.height() / box.width()))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), width, height, 0, 0, 0, db.DBox(), False)
    if not out.is_file():
        raise PictureError(f"KLayout wrote no picture to {out}")
    return out, width, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.layout.picture", description="Picture of a built layout, drawn by KLayout with the kit's layer colours.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    arguments = parser.parse_args(argv)
    try:
        out, width, height = render(arguments.kit, arguments.gds, arguments.out, arguments.width)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"picture: wrote {out} ({width} x {height} pixels)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
