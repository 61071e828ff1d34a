# Offset sigma of a netlist with its device lines in two orders

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator.bench import bench_deck
from llasize.spice import run_deck


# The kit's mismatch models draw per device instance in the order that ngspice reads them, so the same seeds
# give other samples when a new layout makes Magic write its devices in another order.
def reversed_devices(text):
    """The netlist with the device lines of its first subcircuit in reverse order, every other line in place."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not starts:
        raise LlasizeError("the netlist has no subcircuit")
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends") and k > starts[0]]
    if not ends:
        raise LlasizeError("the netlist's subcircuit has no .ends")
    body = range(starts[0] + 1, ends[0])
    if any(lines[k].startswith("+") for k in body):
        raise LlasizeError("the netlist has continuation lines; reverse only single-line device entries")
    places = [k for k in body if lines[k][:1] in "XxMm"]
    if len(places) < 2:
        raise LlasizeError("the netlist's subcircuit has fewer than two devices")
    devices = [lines[k] for k in places]
    for k, line in zip(places, reversed(devices)):
        lines[k] = line
    return "\n".join(lines) + "\n"


def offsets(root, design, netlist, seeds, folder, vcm=None, jobs=1):
    """Offset for each seed, or without mismatch for a seed of None."""
    params = {"vcm": vcm} if vcm is not None else None

    def one(seed):
        deck, kit = bench_deck(root, design, "offset", netlist=netlist, params=params, seed=seed)
        name = "nominal" if seed is None else f"seed{seed}"
        return run_deck(deck, Path(folder) / name, kit, expect=["vos_mv"], name="offset")["vos_mv"]

    with ThreadPoolExecutor(max(1, jobs)) as pool:
        return list(pool.map(one, seeds))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.sample_order", description="Offset without mismatch of a netlist, and its offset sigma with its device lines in their own order and reversed, over the same seeds.")
    parser.add_argument("--design", default="dtc_sky130")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--samples", type=int, default=40, help="seeds 1 to SAMPLES, as signoff draws them")
    parser.add_argument("--vcm", type=float)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/sample_order")
    arguments = parser.parse_args(argv)
    root = Path(".").resolve()
    netlist = Path(arguments.netlist).resolve()
    out = Path(arguments.out).resolve()
    try:
        if not netlist.is_file():
            raise LlasizeError(f"no netlist at {netlist}")
        if arguments.samples < 2:
            raise LlasizeError("a sigma needs at least two samples")
        out.mkdir(parents=True, exist_ok=True)
        flipped = out / "reversed.spice"
        flipped.write_text(reversed_devices(netlist.read_text()))
        seeds = range(1, arguments.samples + 1)
        nominal = offsets(root, arguments.design, netlist, [None], out, arguments.vcm)[0]
        rows = {}
        for name, path in (("own order", netlist), ("reversed", flipped)):
            values = offsets(root, arguments.design, path, seeds, out / name.replace(" ", "_"), arguments.vcm, arguments.jobs)
            rows[name] = statistics.stdev(values)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"offset without mismatch of {netlist}: {nominal:.3f} mV")
    print(f"offset sigma over seeds 1 to {arguments.samples}:")
    for name, sigma in rows.items():
        print(f"  devices in {name}: {sigma:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
