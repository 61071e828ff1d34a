# Offset samples of a sign-off run, as a table and a histogram

import argparse
import math
import re
import sys
from pathlib import Path

from llasize import LlasizeError

SAMPLE_FOLDER = re.compile(r"^(?P<corner>[A-Za-z0-9]+)(?:_vcm_(?P<vcm>[0-9.]+))?_sample_(?P<sample>\d+)$")
FIGURE = re.compile(r"^vos_mv\s*=\s*(\S+)\s*$", re.MULTILINE)


def read_samples(folder):
    """Offsets in mV of every sample folder of the offset bench, by vcm (None for the corner's own)."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LlasizeError(f"offset run folder {folder} not found")
    groups = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if not match:
            continue
        log = path / "run.log"
        if not log.is_file():
            raise LlasizeError(f"sample {path.name} has no run.log")
        found = FIGURE.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise LlasizeError(f"sample {path.name} printed vos_mv {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise LlasizeError(f"sample {path.name} printed vos_mv = {found[0]}, not a number") from None
        if not math.isfinite(value):
            raise LlasizeError(f"sample {path.name} printed vos_mv = {found[0]}, not a finite number")
        vcm = float(match["vcm"]) if match["vcm"] else None
        groups.setdefault(vcm, {})[int(match["sample"])] = value
    if not groups:
        raise LlasizeError(f"offset run folder {folder} holds no sample folders")
    return groups


def statistics(values):
    count = len(values)
    if count < 2:
        raise LlasizeError(f"{count} offset sample, a sigma needs two or more")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return {"samples": count, "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def histogram(values, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3), dpi=100)
    width = 1.0
    low = math.floor(min(values) / width) * width
    high = math.ceil(max(values) / width) * width + width
    bins = [low + k * width for k in range(int(round((high - low) / width)) + 1)]
    axes.hist(values, bins=bins, color="#4878a8", edgecolor="white")
    axes.set_xlabel("Input-referred offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.offset_report")
    parser.add_argument("folder", nargs="?", default="build/signoff/dtc_sky130/spec/offset")
    parser.add_argument("--png", help="write a histogram of the corner's own vcm samples here")
    parser.add_argument("--title", default="Offset, 40 mismatch samples, tt, extracted netlist")
    arguments = parser.parse_args(argv)
    try:
        groups = read_samples(arguments.folder)
        print("| vcm | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |")
        print("|---|---|---|---|---|---|")
        for vcm in sorted(groups, key=lambda value: -1 if value is None else value):
            figures = statistics(list(groups[vcm].values()))
            label = "corner's own" if vcm is None else f"{vcm:g} V"
            print(f"| {label} | {figures['samples']} | {figures['mean']:.2f} | {figures['sigma']:.2f} | {figures['least']:.2f} | {figures['greatest']:.2f} |")
        if arguments.png:
            if None not in groups:
                raise LlasizeError("no samples at the corner's own vcm for the histogram")
            histogram(list(groups[None].values()), arguments.png, arguments.title)
            print(f"offset report: wrote {arguments.png}")
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
