# Noise bench runs of a sign-off run, as a table and a plot of the S-curves

import argparse
import math
import sys
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator import probit
from llasize.spice import parse_figures, to_number

FIGURES = ("vn_mv", "vn_error_mv", "vn_static_mv", "vn_ratio", "vn_input_mv", "vn_reset_mv", "vn_eval_mv",
           "density_nv", "window_ps", "gain_reset", "eval_density_pa", "eval_tile_ps", "decisions_count")


def read_corner(folder):
    """Printed figures and S-curve counts of one corner's run folder."""
    folder = Path(folder)
    log = folder / "command.log"
    counts = folder / "scurve_counts.csv"
    for path in (log, counts):
        if not path.is_file():
            raise LlasizeError(f"noise run {folder.name} has no {path.name}")
    printed = parse_figures(log.read_text(errors="replace"))
    figures = {}
    for name in FIGURES:
        texts = printed.get(name, [])
        if len(texts) != 1 or to_number(texts[0]) is None:
            raise LlasizeError(f"noise run {folder.name} printed {name} as {texts or 'nothing'}, not one number")
        figures[name] = to_number(texts[0])
    rows = counts.read_text().splitlines()
    if not rows or rows[0] != "level_v,ones,decisions":
        raise LlasizeError(f"{counts} does not start with the header level_v,ones,decisions")
    curve = []
    for number, row in enumerate(rows[1:], 2):
        fields = row.split(",")
        try:
            level, ones, count = float(fields[0]), int(fields[1]), int(fields[2])
        except (ValueError, IndexError):
            raise LlasizeError(f"{counts} line {number} is not level,ones,decisions: '{row}'") from None
        curve.append((level, ones, count))
    if len(curve) < 7:
        raise LlasizeError(f"{counts} holds {len(curve)} levels, seven or more expected")
    return figures, curve


def read_run(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise LlasizeError(f"noise run folder {folder} not found")
    corners = {path.name: read_corner(path) for path in sorted(folder.iterdir()) if path.is_dir()}
    if not corners:
        raise LlasizeError(f"noise run folder {folder} holds no corner folders")
    return corners


def table(corners):
    lines = ["| Corner | S-curve sigma (mV) | Static case (mV) | Ratio | Input / reset / latch nodes (mV) | Density (nV/√Hz) | "
             "Window (ps) | Gain, Di | Latch-node density, peak (pA/√Hz) | Evaluation tile (ps) | Decisions |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, (f, _) in corners.items():
        lines.append(f"| {name} | {f['vn_mv']:.3f} ± {f['vn_error_mv']:.3f} | {f['vn_static_mv']:.3f} | {f['vn_ratio']:.2f} | "
                     f"{f['vn_input_mv']:.3f} / {f['vn_reset_mv']:.3f} / {f['vn_eval_mv']:.3f} | {f['density_nv']:.2f} | "
                     f"{f['window_ps']:.0f} | {f['gain_reset']:.1f} | {f['eval_density_pa']:.2f} | {f['eval_tile_ps']:.1f} | "
                     f"{f['decisions_count']:.0f} |")
    return "\n".join(lines)


def plot(corners, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.4), dpi=100)
    for name, (figures, curve) in corners.items():
        levels = [level for level, _, _ in curve]
        fitted = probit.fit(levels, [ones for _, ones, _ in curve], [count for _, _, count in curve])
        shown = [(level - fitted.centre) * 1e3 for level in levels]
        line, = axes.plot(shown, [ones / count for _, ones, count in curve], "o", markersize=4,
                          label=f"{name}, sigma {fitted.sigma * 1e3:.3f} mV")
        span = max(abs(x) for x in shown)
        xs = [-span + 2 * span * k / 100 for k in range(101)]
        axes.plot(xs, [probit.phi(x / (fitted.sigma * 1e3)) for x in xs], color=line.get_color(), linewidth=1)
    axes.set_xlabel("Input from the fitted 50% point (mV)")
    axes.set_ylabel("Fraction of outp decisions")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.noise_report")
    parser.add_argument("folder", nargs="?", default="build/signoff/dtc_sky130/spec/noise")
    parser.add_argument("--png", help="write the S-curves of every corner here")
    parser.add_argument("--title", default="Noise S-curves, extracted netlist")
    arguments = parser.parse_args(argv)
    try:
        corners = read_run(arguments.folder)
        print(table(corners))
        if arguments.png:
            plot(corners, arguments.png, arguments.title)
            print(f"wrote {arguments.png}")
    except LlasizeError as error:
        print(f"noise_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
