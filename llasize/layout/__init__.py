"""Generated layout of sized blocks."""

from pathlib import Path

from llasize.comparator import PORTS as COMPARATOR_PORTS
from llasize.kits import load_kit
from llasize.layout.cells import draw_cells
from llasize.layout.devices import LayoutError, all_units, assign_units, layout_weights, read_sizing
from llasize.layout.place import build_block, write_block

BLOCK_PORTS = {"dtc": tuple(port for port, _ in COMPARATOR_PORTS)}


def build_layout(kit_name, block, sizing=None, output=None, log=print):
    """Draw the block from its sizing file and return the GDS path and the device map."""
    kit = load_kit(kit_name)
    sizing = Path(sizing or f"designs/{block}_{kit_name}/sizing.toml")
    output = Path(output or f"build/{block}_{kit_name}")
    data, devices = read_sizing(sizing)
    assign_units(devices, kit)
    weights = layout_weights(data, devices, sizing)
    cell_name = data.get("cell", block)
    ports = data.get("ports", BLOCK_PORTS.get(block))
    if not ports:
        raise LayoutError(f"block {block} has no port list, add ports = [...] to {sizing}")
    log(f"layout: {len(devices)} devices from {sizing}")

    # Draw the unit cells
    output.mkdir(parents=True, exist_ok=True)
    files = draw_cells(all_units(devices), kit, output / "cells")
    log(f"layout: Magic drew {len(files)} unit cells into {output / 'cells'}")

    # Place and route the block
    drawing, device_map = build_block(kit, devices, files, cell_name, ports, log, weights)
    gds_path = output / f"{cell_name}.gds"
    map_path = output / "device_map.json"
    write_block(drawing, device_map, gds_path, map_path)
    log(f"layout: wrote {gds_path} ({device_map['area_um2']:.1f} um2) and {map_path}")
    return gds_path, device_map
