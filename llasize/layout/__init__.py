"""Generated layout of sized blocks."""

from pathlib import Path

from llasize.kits import load_kit
from llasize.layout.cells import draw_cells
from llasize.layout.devices import LayoutError, all_units, assign_units, read_sizing
from llasize.layout.place import build_block, write_block

BLOCK_PORTS = {"dtc": ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")}

# Band widths tried, as multiples of the widest matched row
WIDTH_FACTORS = (1.0, 1.15, 1.3, 1.5, 1.75, 2.0)


def build_layout(kit_name, block, sizing=None, output=None, log=print):
    """Draw the block from its sizing file and return the GDS path and the device map."""
    kit = load_kit(kit_name)
    sizing = Path(sizing or f"designs/{block}_{kit_name}/sizing.toml")
    output = Path(output or f"build/{block}_{kit_name}")
    data, devices = read_sizing(sizing)
    assign_units(devices, kit)
    cell_name = data.get("cell", block)
    ports = data.get("ports", BLOCK_PORTS.get(block))
    if not ports:
        raise LayoutError(f"block {block} has no port list, add ports = [...] to {sizing}")
    log(f"layout: {len(devices)} devices from {sizing}")

    # Draw the unit cells
    output.mkdir(parents=True, exist_ok=True)
    files = draw_cells(all_units(devices), kit, output / "cells")
    log(f"layout: Magic drew {len(files)} unit cells into {output / 'cells'}")

    # Place at several band widths and keep the smallest
    best = build_block(kit, devices, files, cell_name, ports)
    widest = max((row["box"][2] - row["box"][0] for row in best[1]["rows"]), default=0.0)
    for factor in WIDTH_FACTORS:
        if factor != 1.0:
            drawing, device_map = build_block(kit, devices, files, cell_name, ports, band_width=widest * factor)
        else:
            drawing, device_map = best
        log(f"layout: band width factor {factor:.2f} gives {device_map['area_um2']:.1f} um2")
        if device_map["area_um2"] < best[1]["area_um2"]:
            best = (drawing, device_map)
    drawing, device_map = best

    gds_path = output / f"{cell_name}.gds"
    map_path = output / "device_map.json"
    write_block(drawing, device_map, gds_path, map_path)
    log(f"layout: wrote {gds_path} ({device_map['area_um2']:.1f} um2) and {map_path}")
    return gds_path, device_map
