"""ngspice runner."""

import math
import os
import re
import subprocess
from pathlib import Path

from llasize import LlasizeError

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*(.*?)\s*$")
ERROR_LINE = re.compile(r"\bError\b|\berror:|\bERROR\b|simulation\(s\) aborted")
FAILED_MEASURE = re.compile(r"\bmeas(ure)?\b.*\bfailed\b", re.IGNORECASE)


class SpiceError(LlasizeError):
    """An ngspice run that failed, or printed an error, or lacks a figure."""


def spiceinit_lines(kit):
    """Lines of the run folder's .spiceinit, from the kit file alone."""
    lines = ["set num_threads=1"]
    if kit is not None:
        models = kit.get("models", {})
        lines += [line for line in models.get("spiceinit", []) if line not in lines]
        lines += [f"osdi '{path}'" for path in models.get("osdi", [])]
    return lines


def models_include(kit, process, temp, res="typ", mismatch=False):
    """Model library lines and .temp for one corner."""
    suffix = "_mismatch" if mismatch else ""
    models = kit["models"]
    lines = []

    # Pick the process section
    section = models["sections"].get(process + suffix)
    if section is None:
        raise SpiceError(f"kit {kit['name']} has no model section for process {process}{suffix}")
    lines.append(f".lib {models['library']} {section}")

    # Pick the resistor section where the kit keeps resistors apart
    if "res" in models:
        section = models["res"]["sections"].get(res + suffix)
        if section is None:
            raise SpiceError(f"kit {kit['name']} has no resistor section for res {res}{suffix}")
        lines.append(f".lib {models['res']['library']} {section}")

    lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def corner_models(kit, corner, mismatch=False):
    """Model library lines and .temp for a corner of the limits file."""
    return models_include(kit, corner.process, corner.temp, res=corner.res, mismatch=mismatch)


def joined_lines(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_figures(log_text):
    """Every 'name = value' line of a log, values as printed (last one wins)."""
    printed = {}
    for line in log_text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed.setdefault(match.group(1), []).append(match.group(2))
    return printed


def to_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?(?:f|ohm)?$", re.IGNORECASE)


def spice_number(text):
    """A SPICE value with its scale suffix (1.5f, 2meg, 3e-16) as a float, or None when it is not one."""
    match = SPICE_VALUE.match(text)
    if not match:
        return None
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def run_deck(deck_text, run_dir, kit=None, expect=(), name="deck"):
    """Run one deck with ngspice -b in run_dir and return its figures.

    Raises SpiceError on a non-zero exit, an error line, a failed measure, or an
    expected figure that was not printed as a finite number.
    """
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path = run_dir / f"{name}.spice"
    log_path = run_dir / f"{name}.log"
    deck_path.write_text(deck_text)
    (run_dir / ".spiceinit").write_text("\n".join(spiceinit_lines(kit)) + "\n")

    # Run with the folder as HOME, so that no user .spiceinit is read
    environment = dict(os.environ, HOME=str(run_dir))
    with log_path.open("w") as log:
        status = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=run_dir, env=environment, stdin=subprocess.DEVNULL,
            stdout=log, stderr=subprocess.STDOUT,
        ).returncode
    log_text = log_path.read_text(errors="replace")

    # Check the exit status and the log
    problems = []
    if status != 0:
        problems.append(f"ngspice exited with status {status}")
    lines = log_text.splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors:
        problems.append(f"error line '{errors[0]}'")
    failed = [line.strip() for line in lines if FAILED_MEASURE.search(line)]
    if failed:
        problems.append(f"failed measure '{failed[0]}'")

    # Parse the figures
    printed = parse_figures(log_text)
    figures = {}
    for figure, texts in printed.items():
        values = [to_number(text) for text in texts]
        if all(value is not None for value in values):
            figures[figure] = values[-1]
    for figure in expect:
        if figure not in printed:
            problems.append(f"figure {figure} not printed")
        elif figure not in figures:
            bad = next(text for text in printed[figure] if to_number(text) is None)
            problems.append(f"figure {figure} printed as '{bad}', not a number")

    if problems:
        raise SpiceError(f"ngspice run {deck_path}: " + "; ".join(problems) + f" (log {log_path})")
    return figures


def read_wrdata(path, columns, what):
    """Rows of a wrdata file as floats, each with at least columns values; a missing, short, garbled or empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{what}: {path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{what}: {path} line {number} is not numeric: '{line.strip()}'") from None
        if len(values) < columns:
            raise SpiceError(f"{what}: {path} line {number} has {len(values)} columns, {columns} expected")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{what}: {path} holds no data")
    return rows
