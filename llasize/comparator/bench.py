# Runnable comparator benches

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import load_kit
from llasize.spec import load_spec
from llasize.spice import corner_models, run_deck

SUBCKT_START = re.compile(r"^\.subckt\s+dtc\b", re.IGNORECASE)
SUBCKT_END = re.compile(r"^\.ends\b", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)
RAILS = ("vdd", "vss")


def bench_body(path):
    """Title and the lines of an exported bench deck, without its own copy of the cell."""
    path = Path(path)
    if not path.is_file():
        raise LlasizeError(f"bench deck {path} not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise LlasizeError(f"bench deck {path} has no title line")
    body, inside = [], False
    for line in lines[1:]:
        if SUBCKT_START.match(line):
            inside = True
        if not inside:
            body.append(line)
        if inside and SUBCKT_END.match(line):
            inside = False
    return lines[0], body


def set_params(body, settings, path="bench"):
    """Lines with each named .param of the deck set to a new value."""
    left = dict(settings)
    lines = []
    for line in body:
        match = PARAM_LINE.match(line)
        if match and match.group(1) in left:
            line = f".param {match.group(1)}={left.pop(match.group(1))}"
        lines.append(line)
    if left:
        raise LlasizeError(f"{path} has no .param {', '.join(sorted(left))}")
    return lines


def deck_header(root, design, title, corner_name="tt", netlist=None, params=None, seed=None):
    """Title, kit models, parameters and cell netlist of a deck of the design at one corner.

    params are added to the corner's own parameters, and a seed draws one mismatch sample from the
    kit's statistical models.
    """
    root = Path(root)
    spec = load_spec(root / f"specs/{design}.toml", root)
    kit = load_kit(spec.kit)
    corner = spec.corner(corner_name)
    values = {"vdd": corner.vdd, **corner.params, **(params or {})}
    header = [
        title,
        corner_models(kit, corner, mismatch=seed is not None).rstrip(),
        f".options seed={seed if seed is not None else 1}",
        ".param " + " ".join(f"{name}={value:g}" for name, value in values.items()),
        f".include {netlist or root / 'designs' / design / 'dtc.spice'}",
    ]
    return header, kit


def bench_deck(root, design, bench, corner_name="tt", netlist=None, params=None, settings=None, seed=None):
    """A bench deck of the design at one corner, with the kit models and a cell netlist.

    settings replace the deck's own .param values, and the other arguments are those of deck_header.
    """
    path = Path(root) / "designs" / design / "benches" / f"{bench}.spice"
    title, body = bench_body(path)
    if settings:
        body = set_params(body, settings, path)
    header, kit = deck_header(root, design, title, corner_name, netlist, params, seed)
    return "\n".join(header + body) + "\n", kit


def offset_run(root, design, netlist, folder, corner="tt", vcm=None, seed=None, settings=None):
    """Offset of one run of the offset bench on a cell netlist, in mV."""
    params = {"vcm": vcm} if vcm is not None else None
    deck, kit = bench_deck(root, design, "offset", corner, netlist=netlist, params=params, settings=settings, seed=seed)
    return run_deck(deck, folder, kit, expect=["vos_mv"], name="offset")["vos_mv"]


def estimate_netlist(schematic, wiring, cell="dtc", ground="vss"):
    """The schematic netlist with the wiring of every signal net added as one capacitor to ground."""
    lines = schematic.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"^\.subckt\s+{cell}\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise LlasizeError(f"the schematic holds {len(starts)} subcircuits {cell}")
    ends = [k for k in range(starts[0], len(lines)) if re.match(r"^\.ends\b", lines[k], re.IGNORECASE)]
    if not ends:
        raise LlasizeError(f"the schematic's subcircuit {cell} has no .ends")
    added = [f"Cwire_{net} {net} {ground} {value:.4f}f" for net, value in sorted(wiring.items()) if net not in RAILS]
    if not added:
        raise LlasizeError("the wiring gives no capacitance to add")
    return "\n".join(lines[:ends[0]] + ["* wiring, one capacitor per net"] + added + lines[ends[0]:]) + "\n"


def run_parallel(runs, jobs, log=print, name="runs"):
    """Results by key, the error in place of a failed run's figure; runs are (key, function, arguments)."""
    done = {}

    def one(run):
        key, function, arguments = run
        try:
            return key, function(*arguments)
        except LlasizeError as error:
            return key, error

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        for count, (key, value) in enumerate(pool.map(one, runs), 1):
            done[key] = value
            if count % 20 == 0 or count == len(runs):
                log(f"{name}: {count} of {len(runs)} runs done")
    return done
