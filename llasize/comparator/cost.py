# Processor time of the offset bench per mismatch sample

import argparse
import re
import resource
import sys
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator.bench import bench_deck
from llasize.spice import run_deck

SOLVER_LINE = re.compile(r"^\.options reltol=.*$", re.MULTILINE)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def sample_cost(root, design, netlist, seeds, run_root, vcm=None, solver=None, max_step=None):
    """Offset and processor seconds of one offset run for each seed, one after another.

    solver replaces the options of the bench's solver line and max_step its largest time step.
    """
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise LlasizeError(f"netlist {netlist} not found")
    params = {"vcm": vcm} if vcm is not None else None
    settings = {"max_step": max_step} if max_step else None
    rows = []
    for seed in seeds:
        deck, kit = bench_deck(root, design, "offset", netlist=netlist, params=params, settings=settings, seed=seed)
        if solver:
            deck, count = SOLVER_LINE.subn(f".options {solver}", deck)
            if count != 1:
                raise LlasizeError(f"the offset bench has {count} solver lines '.options reltol=...', not one")
        start = child_seconds()
        figures = run_deck(deck, Path(run_root) / f"seed{seed}", kit, expect=["vos_mv", "decisions_count"], name="offset")
        rows.append((seed, figures["vos_mv"], figures["decisions_count"], child_seconds() - start))
        print(f"cost: seed {seed}, vos_mv {figures['vos_mv']:.3f}, {figures['decisions_count']:g} decisions, {rows[-1][3]:.1f} CPU s", flush=True)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.cost")
    parser.add_argument("--design", default="dtc_sky130")
    parser.add_argument("--netlist", required=True, help="cell netlist, for example build/extracted/dtc.spice from signoff extract")
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--vcm", type=float)
    parser.add_argument("--solver", help="options in place of the bench's own solver line, for example 'reltol=1e-6 klu'")
    parser.add_argument("--max-step", help="largest time step in place of the bench's own, for example 5p")
    parser.add_argument("--run-dir", default="build/cost")
    arguments = parser.parse_args(argv)
    try:
        rows = sample_cost(".", arguments.design, arguments.netlist, arguments.seeds, arguments.run_dir, arguments.vcm, arguments.solver, arguments.max_step)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    seconds = [row[3] for row in rows]
    print(f"{len(rows)} samples, {sum(seconds) / len(rows):.1f} CPU s per sample (least {min(seconds):.1f}, most {max(seconds):.1f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
