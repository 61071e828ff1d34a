# Noise S-curve of one corner under several solver settings, decision by decision

import argparse
import dataclasses
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator import noise
from llasize.comparator.cost import child_seconds

# Each variant replaces these settings of the bench; the first is the bench's own
VARIANTS = {
    "chosen": {},
    "reltol 1e-6, 20 ps": {"solver": "reltol=1e-6 klu", "max_step": 20e-12},
    "reltol 1e-4": {"solver": "reltol=1e-4 klu"},
    "reltol 1e-3": {"solver": "reltol=1e-3 klu"},
    "noise step 10 ps": {"noise_step": 10e-12},
}


def run_variant(corner, measured, decisions, name, changes):
    """S-curve of one variant in its own folder; returns its decisions, fit and processor seconds, or the failure."""
    folder = corner.folder / name.replace(" ", "_").replace(",", "")
    folder.mkdir(parents=True, exist_ok=True)
    corner = dataclasses.replace(corner, folder=folder)
    settings = dataclasses.replace(noise.Settings(decisions=decisions), **changes)
    start = child_seconds()
    try:
        _, noisy, fitted = noise.scurve(corner, settings, measured)
    except LlasizeError as error:
        return name, None, str(error), child_seconds() - start
    return name, noisy, fitted, child_seconds() - start


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.noise_solver")
    parser.add_argument("--design", default="dtc_sky130")
    parser.add_argument("--corner", default="ff_hot")
    parser.add_argument("--netlist", help="cell netlist, for example build/extracted/dtc.spice (default the schematic)")
    parser.add_argument("--decisions", type=int, default=60)
    parser.add_argument("--jobs", type=int, default=len(VARIANTS))
    parser.add_argument("--run-dir", default="build/noise_solver")
    arguments = parser.parse_args(argv)
    try:
        corner = noise.corner_of_design(".", arguments.design, arguments.corner, Path(arguments.run_dir) / arguments.corner, arguments.netlist)
        measured = noise.characterise(corner, noise.Settings(), log=lambda text: print(text, flush=True))
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    # Run every variant on the same levels, kernel and noise
    with ProcessPoolExecutor(arguments.jobs) as pool:
        jobs = [pool.submit(run_variant, corner, measured, arguments.decisions, name, changes) for name, changes in VARIANTS.items()]
        results = [job.result() for job in jobs]
    reference = results[0][1]
    if reference is None:
        print(f"error: the bench's own settings failed: {results[0][2]}", file=sys.stderr)
        return 2
    print("| Settings | Sigma (mV) | Decisions that differ from the bench's settings | Processor time (s) |")
    print("|---|---|---|---|")
    for name, noisy, fitted, seconds in results:
        if noisy is None:
            print(f"| {name} | failed: {fitted} | | {seconds:.0f} |")
            continue
        differing = sum(a != b for a, b in zip(reference, noisy))
        print(f"| {name} | {fitted.sigma * 1e3:.4f} ± {fitted.sigma_error * 1e3:.4f} | {differing} of {len(noisy)} | {seconds:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
