# Offset split by matched pair, from known threshold shifts

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator.bench import bench_deck
from llasize.sizing import read_sizing
from llasize.spice import joined_lines, run_deck

# First device of each matched pair and the shift put on its threshold, about two sigma of the pair
PAIRS = (
    ("M1/M2", "M1", 5e-3),
    ("M3/M4", "M3", 50e-3),
    ("M5/M6", "M5", 20e-3),
    ("M7/M8", "M7", 50e-3),
    ("M9/M10", "M9", 50e-3),
)

# Finer search than the sign-off bench, so that the smallest terms are resolved
FINE_SETTINGS = {"bisections": 10, "fine_step": "0.02m"}


def in_series(text, device, terminal, suffix, element):
    """The cell netlist with one element in series with one terminal of one device.

    The terminal moves to a new node, and element(new node, old node) gives the line that joins the two.
    """
    index = {"d": 1, "g": 2, "s": 3}[terminal]
    pattern = re.compile(rf"^X{re.escape(device)}\s", re.IGNORECASE)
    lines, found = [], 0
    for line in joined_lines(text):
        words = line.split()
        if pattern.match(line) and len(words) > 5:
            moved = f"{words[index]}_{suffix}_{device.lower()}"
            lines.append(" ".join(words[:index] + [moved] + words[index + 1:]))
            lines.append(element(moved, words[index]))
            found += 1
        else:
            lines.append(line)
    if found != 1:
        raise LlasizeError(f"the netlist has {found} instances X{device}")
    return "\n".join(lines) + "\n"


def shifted_netlist(text, device, delta, kind):
    """The cell netlist with the threshold of one device raised by delta volts.

    A source in series with the gate lowers the NMOS gate drive, or raises the PMOS gate, by delta,
    which moves VGS - VT as a threshold shift does.
    """
    if kind not in ("nmos", "pmos"):
        raise LlasizeError(f"device {device} has type '{kind}', not nmos or pmos")
    value = -delta if kind == "nmos" else delta
    return in_series(text, device, "g", "shift", lambda moved, gate: f"vshift_{device.lower()} {moved} {gate} {value:g}")


def offset_at(root, design, netlist, run_dir, corner, params, name):
    deck, kit = bench_deck(root, design, "offset", corner, netlist=netlist, params=params, settings=FINE_SETTINGS)
    figures = run_deck(deck, run_dir, kit, expect=["vos_mv"], name=name)
    return figures["vos_mv"]


def sensitivities(root, design="dtc_sky130", corner="tt", params=None, run_root="build/split", jobs=6):
    """Offset per volt of threshold shift on the first device of each pair, from the schematic with nominal models."""
    root = Path(root)
    run_root = Path(run_root).resolve()
    sizing = read_sizing(root / "designs" / design / "sizing.toml")
    types = {device["name"]: device["type"] for device in sizing["device"]}
    text = (root / "designs" / design / "dtc.spice").read_text()

    # Write one netlist per shifted device, and the unshifted one
    run_root.mkdir(parents=True, exist_ok=True)
    cases = [("none", run_root / "none.spice", 0.0)]
    (run_root / "none.spice").write_text(text)
    for _, device, delta in PAIRS:
        if device not in types:
            raise LlasizeError(f"sizing file of {design} has no device {device}")
        path = run_root / f"{device.lower()}.spice"
        path.write_text(shifted_netlist(text, device, delta, types[device]))
        cases.append((device, path, delta))

    # Search each netlist, one ngspice run a worker
    def search(case):
        label, path, _ = case
        print(f"split: searching the offset with {label} shifted", flush=True)
        return offset_at(root, design, path, run_root / label, corner, params, "offset")

    with ThreadPoolExecutor(jobs) as pool:
        offsets = list(pool.map(search, cases))
    base = offsets[0]
    result = {"base_mv": base}
    for (pair, device, delta), offset in zip(PAIRS, offsets[1:]):
        result[pair] = {"device": device, "shift_mv": delta * 1e3, "offset_mv": offset, "sensitivity": (offset - base) / (delta * 1e3)}
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.split")
    parser.add_argument("--design", default="dtc_sky130")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vcm", type=float, help="input common mode in V (default the corner's)")
    parser.add_argument("--run-dir", default="build/split")
    arguments = parser.parse_args(argv)
    params = {"vcm": arguments.vcm} if arguments.vcm is not None else None
    try:
        result = sensitivities(".", arguments.design, arguments.corner, params, arguments.run_dir)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"offset with no shift: {result['base_mv']:.3f} mV")
    print("| Pair | Shifted device | Shift (mV) | Offset (mV) | Offset per threshold shift (V/V) |")
    print("|---|---|---|---|---|")
    for pair, _, _ in PAIRS:
        entry = result[pair]
        print(f"| {pair} | {entry['device']} | {entry['shift_mv']:g} | {entry['offset_mv']:.3f} | {entry['sensitivity']:+.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
