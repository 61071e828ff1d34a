# Wiring capacitance per um of each kind of wire, fitted to extracted floorplans

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import load_kit
from llasize.layout.devices import rails
from llasize.layout.wiring import read_netlist
from llasize.spice import spice_number

NETS = ("dip", "lp", "xp", "outp", "inp", "tail", "ltop", "clkb", "clk")
EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
expand
extract do local
ext2spice lvs
ext2spice cthresh 0
extract all
ext2spice -o {cell}.spice
quit -noprompt
"""
NODE_X = re.compile(r"^a_(n?\d+)_")


class FitError(LlasizeError):
    pass


def cell_terminals(text):
    """Capacitors of one extracted unit cell as (role, role, fF); strips alternate drain and source from the left."""
    devices = [line.split() for line in text.splitlines() if line.startswith("X")]
    if not devices:
        raise FitError("the extracted cell has no device")
    strips, role = set(), {"VSUBS": "sub"}
    for words in devices:
        if len(words) < 6:
            raise FitError(f"unreadable device line: {' '.join(words)}")
        strips |= {words[1], words[3]}
        role[words[2]] = "g"
        if words[4] != "VSUBS":
            role[words[4]] = "well"

    def x_of(node):
        match = NODE_X.match(node)
        if not match:
            raise FitError(f"strip node {node} has no position in its name")
        return int(match.group(1).replace("n", "-"))

    for index, node in enumerate(sorted(strips, key=x_of)):
        role[node] = "d" if index % 2 == 0 else "s"
    capacitors = []
    for line in text.splitlines():
        if line.startswith("C"):
            words = line.split()
            if len(words) != 4 or words[1] not in role or words[2] not in role:
                raise FitError(f"unreadable capacitor line: {line}")
            value = spice_number(words[3])
            if value is None:
                raise FitError(f"capacitor value {words[3]!r} is not a SPICE number: {line}")
            capacitors.append((role[words[1]], role[words[2]], value * 1e15))
    return capacitors


def cell_floor(kit, devices, cells, folder):
    """Capacitance of each net inside the device cells, in fF, from Magic's extraction of each unit cell alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    floor = {}
    extracted = {}
    for device in devices:
        unit = device.unit
        name = unit.magic_name
        if name not in extracted:
            gds = Path(cells) / f"{name}.gds"
            if not gds.is_file():
                raise FitError(f"no unit cell {gds}; run make layout first")
            (folder / f"{name}.tcl").write_text(EXTRACT.format(gds=gds.resolve(), cell=name))
            subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", kit["magic"]["rcfile"], f"{name}.tcl"],
                           cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
            spice = folder / f"{name}.spice"
            if not spice.is_file():
                raise FitError(f"Magic did not extract {name}")
            extracted[name] = cell_terminals(spice.read_text())
        cells_per_device = device.units * (unit.fingers if unit.split else 1)
        ground, supply = rails(devices)
        nets = {"d": device.d, "g": device.g, "s": device.s, "sub": ground, "well": supply}
        for one, other, value in extracted[name]:
            if nets[one] != nets[other]:
                for net in (nets[one], nets[other]):
                    floor[net] = floor.get(net, 0.0) + value * cells_per_device
    return floor


def solve(matrix, vector):
    """Solution of a small square linear system by Gaussian elimination with partial pivoting, or None if singular."""
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    scale = max(abs(value) for row in rows for value in row[:size]) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-9 * scale:
            return None
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(size):
            if k != column:
                factor = rows[k][column] / rows[column][column]
                rows[k] = [a - factor * b for a, b in zip(rows[k], rows[column])]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def fit(rows, kinds):
    """Least-squares coefficients of the wire kinds and a constant, from rows of (lengths by kind, fF)."""
    if len(rows) < len(kinds) + 2:
        raise FitError(f"{len(rows)} points cannot fit {len(kinds) + 1} coefficients")
    design = [[lengths[kind] for kind in kinds] + [1.0] for lengths, _ in rows]
    values = [value for _, value in rows]
    size = len(kinds) + 1
    normal = [[sum(row[i] * row[j] for row in design) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(design, values)) for i in range(size)]
    coefficients = solve(normal, right)
    if coefficients is None:
        raise FitError("the wire lengths of the layouts do not tell the kinds apart")
    residuals = [value - sum(c * x for c, x in zip(coefficients, row)) for row, value in zip(design, values)]
    return dict(zip(kinds + ["constant"], coefficients)), (sum(r * r for r in residuals) / len(residuals)) ** 0.5


def spread(count, total):
    """Indices of the best four and then of evenly spaced entries down a ranking of total entries, with the last."""
    head = list(range(min(4, count, total)))
    left = count - len(head)
    if left <= 0 or total <= len(head):
        return head
    first, last = len(head), total - 1
    tail = [round(first + (last - first) * k / max(1, left - 1)) for k in range(left)] if left > 1 else [last]
    return sorted(set(head + tail))


def main(argv=None):
    from llasize.layout import build_layout
    from llasize.layout.cells import draw_cells
    from llasize.layout.devices import all_units, assign_units, layout_weights, read_sizing
    from llasize.layout.floorplan import RowBuilder, candidate_floorplans
    from llasize.layout.place import (CANDIDATES, WIRE_FF_PER_UM, Drawing, draw_plan, read_unit_shapes, route,
                                      routed_plans, wire_lengths, write_block)
    from llasize.layout.symmetry import Mirror
    from llasize.layout import BLOCK_PORTS

    parser = argparse.ArgumentParser(prog="python3 -m llasize.layout.wire_fit", description="Wiring capacitance per um of each kind of wire, fitted to extracted floorplans, and the part of each net inside the device cells. It draws into the build and sign-off folders while it runs.")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--block", required=True)
    parser.add_argument("--layouts", type=int, default=15)
    arguments = parser.parse_args(argv)
    design = f"{arguments.block}_{arguments.kit}"
    config = Path("signoff") / f"{design}.toml"
    gds_path = Path("build") / design / f"{arguments.block}.gds"
    map_path = Path("build") / design / "device_map.json"
    netlist = Path("build") / "signoff" / design / "netlists" / f"{arguments.block}.spice"
    try:
        if not config.is_file():
            raise FitError(f"no sign-off configuration {config}")
        kit = load_kit(arguments.kit)
        sizing = Path("designs") / design / "sizing.toml"
        data, devices = read_sizing(sizing)
        assign_units(devices, kit)
        ports = list(BLOCK_PORTS[arguments.block])
        work = Path(tempfile.mkdtemp(prefix="wire_fit_"))
        files = draw_cells(all_units(devices), kit, work / "cells")
        floor = cell_floor(kit, devices, work / "cells", work / "floor")
        mirror = Mirror(devices, layout_weights(data, devices, sizing))
        ground, supply = rails(devices)

        def plans_and_builder():
            drawing = Drawing(kit, data.get("cell", arguments.block))
            shapes = read_unit_shapes(drawing, all_units(devices), files)
            builder = RowBuilder(mirror, devices, shapes, drawing.rules["device_spacing"], drawing.grid)
            return drawing, builder, candidate_floorplans(builder, devices, count=CANDIDATES)

        # Rank every candidate and orientation by the routed cost
        drawing, builder, candidates = plans_and_builder()
        ranked = sorted(routed_plans(drawing, builder, candidates, mirror))

        # Draw a spread of them, extract each, and collect the points
        points = []
        kinds = list(WIRE_FF_PER_UM)
        for index in spread(arguments.layouts, len(ranked)):
            cost, number, flips = ranked[index]
            drawing, builder, candidates = plans_and_builder()
            plans = candidates[number]
            rows = {kind: [row for plan in plans[kind] for row in builder.rows(plan)] for kind in plans}
            plan = route(drawing, rows, flips, mirror)
            lengths = wire_lengths(drawing, plan)
            device_map = draw_plan(drawing, plan, mirror, ports, data.get("cell", arguments.block), ground, supply)
            write_block(drawing, device_map, gds_path, map_path)
            result = subprocess.run(["signoff", "run", str(config), "--only", "pex"], capture_output=True, text=True)
            if "PASS  pex" not in result.stdout:
                raise FitError(f"extraction of floorplan {index + 1} did not pass:\n{result.stdout[-2000:]}")
            wiring = read_netlist(netlist)["wiring"]
            for net in NETS:
                if net not in wiring:
                    raise FitError(f"the extracted netlist of floorplan {index + 1} has no wiring on {net}")
                points.append((lengths.get(net, {kind: 0.0 for kind in kinds}), wiring[net] - floor.get(net, 0.0)))
            print(f"floorplan {index + 1} of {len(ranked)} (cost {cost:.1f}): " + " ".join(f"{net} {wiring[net]:.2f}" for net in NETS), flush=True)
        coefficients, rms = fit(points, kinds)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    finally:
        if "work" in locals():
            shutil.rmtree(work, ignore_errors=True)
        build_layout(arguments.kit, arguments.block, log=lambda *_: None)
    print("cell floor (fF): " + " ".join(f"{net} {floor.get(net, 0.0):.2f}" for net in NETS))
    print("fit (fF per um, constant in fF per net): " + " ".join(f"{kind} {value:.3f}" for kind, value in coefficients.items()))
    print(f"rms residual {rms:.2f} fF over {len(points)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
