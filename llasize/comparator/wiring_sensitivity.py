# Decision time and supply current per fF added on each internal net

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator.bench import bench_deck
from llasize.spice import run_deck

GROUPS = {"dip/din": ("dip", "din"), "lp/ln": ("lp", "ln"), "xp/xn": ("xp", "xn"), "tail": ("tail",), "ltop": ("ltop",), "clkb": ("clkb",)}
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE)


def loaded_netlist(text, nets, added_ff):
    """The cell netlist with added_ff from each net to vss, before the subcircuit's .ends."""
    for net in nets:
        if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", text):
            raise LlasizeError(f"net {net} is not in the cell netlist")
    lines = "".join(f"Cadded_{net} {net} vss {added_ff:g}f\n" for net in nets)
    loaded, count = ENDS.subn(lambda match: lines + match.group(0), text, count=1)
    if count != 1:
        raise LlasizeError("the cell netlist has no .ends")
    return loaded


def measure(root, design, netlist, run_root, name, nets, added_ff, slow, fast):
    folder = Path(run_root).resolve() / name.replace("/", "_")
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell.spice"
    cell.write_text(loaded_netlist(Path(netlist).read_text(), nets, added_ff))
    deck, kit = bench_deck(root, design, "decision", slow, netlist=cell)
    tdec = run_deck(deck, folder / "decision", kit, expect=["tdec_ns"], name="decision")["tdec_ns"]
    deck, kit = bench_deck(root, design, "supply", fast, netlist=cell)
    idd = run_deck(deck, folder / "supply", kit, expect=["idd_ua"], name="supply")["idd_ua"]
    return tdec, idd


def sensitivities(root, design, netlist, run_root, groups, added_ff, slow="ss_cold", fast="ff_hot", jobs=1):
    """Base figures and, for each group, the change of decision time (ps per fF) and current (uA per fF)."""
    if added_ff <= 0:
        raise LlasizeError(f"--added must be above 0 fF, not {added_ff:g}")
    cases = {"base": ()} | {name: GROUPS[name] for name in groups}
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        results = dict(zip(cases, pool.map(lambda item: measure(root, design, netlist, run_root, item[0], item[1], added_ff, slow, fast), cases.items())))
    base = results.pop("base")
    rows = {name: (1e3 * (tdec - base[0]) / added_ff, (idd - base[1]) / added_ff) for name, (tdec, idd) in results.items()}
    return base, rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.wiring_sensitivity", description="Decision time at the slow corner and supply current at the fast corner per fF added on each internal net.")
    parser.add_argument("--design", default="dtc_sky130")
    parser.add_argument("--netlist", help="cell netlist, default the design's schematic netlist")
    parser.add_argument("--groups", default=",".join(GROUPS), help=f"nets or pairs, from {', '.join(GROUPS)}")
    parser.add_argument("--added", type=float, default=5.0, help="added capacitance in fF, default 5")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", default="build/wiring_sensitivity")
    arguments = parser.parse_args(argv)
    root = Path(".").resolve()
    netlist = Path(arguments.netlist or root / "designs" / arguments.design / "dtc.spice")
    groups = [group for group in arguments.groups.split(",") if group]
    unknown = [group for group in groups if group not in GROUPS]
    try:
        if unknown or not groups:
            raise LlasizeError(f"unknown groups {', '.join(unknown) or '(none given)'}; choose from {', '.join(GROUPS)}")
        if not netlist.is_file():
            raise LlasizeError(f"no cell netlist at {netlist}")
        base, rows = sensitivities(root, arguments.design, netlist, arguments.out, groups, arguments.added, jobs=arguments.jobs)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"base: decision time {base[0]:.4f} ns at ss_cold, supply current {base[1]:.3f} uA at ff_hot, {arguments.added:g} fF added per net")
    print(f"{'nets':<8} {'tdec_ps_per_ff':>15} {'idd_ua_per_ff':>14}")
    for name, (tdec, idd) in rows.items():
        print(f"{name:<8} {tdec:>15.2f} {idd:>14.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
