# Runnable comparator benches

import re
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import load_kit
from llasize.spec import load_spec
from llasize.spice import corner_models

SUBCKT_START = re.compile(r"^\.subckt\s+dtc\b", re.IGNORECASE)
SUBCKT_END = re.compile(r"^\.ends\b", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE)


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
