# Layout balance of comparator sizings after extraction

import argparse
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator import bench
from llasize.comparator.bench import RAILS, bench_deck, offset_run, run_parallel
from llasize.comparator.render import render
from llasize.comparator.split import FINE_SETTINGS, PAIRS, in_series, shifted_netlist
from llasize.layout import build_layout
from llasize.layout.devices import read_sizing
from llasize.layout.wiring import coupling_imbalances, logical_lines, map_fingers, net_of, pairs_of, read_fingers, read_netlist, resistance_report
from llasize.spec import SpecError, load_spec, read_study_file
from llasize.spice import SpiceError, parse_figures, run_deck

STUDY = Path(__file__).resolve().parent / "balance.toml"
SIZES = ("w", "l", "nf", "units")

# Judge the sensitivity ratio only on the pairs whose terms set the offset. M3/M4 and M7/M8 stay below 0.02 V/V
# in every sizing of the study, against 0.1 to 1.3 V/V for these.
JUDGED_PAIRS = ("M1/M2", "M5/M6", "M9/M10")
SENSITIVITY_TOLERANCE = 0.10
OFFSET_LIMIT_MV = 0.3


class StudyError(LlasizeError):
    pass


def read_study(path):
    """Design name and the list of sizings, each a name, a note and its changes by device."""
    try:
        study = read_study_file(path, "sizing", {"design": str, "sizing": list})
    except SpecError as error:
        raise StudyError(str(error)) from None
    return study["design"], study["sizing"]


def changed_sizing(text, changes, where="sizing"):
    """Sizing file text with the named fields of the named devices set to new values, every other line kept."""
    blocks = re.split(r"(?m)^(?=\[\[device\]\])", text)
    left = {device: dict(fields) for device, fields in (changes or {}).items()}
    for index, block in enumerate(blocks):
        match = re.search(r'(?m)^name = "([^"]+)"$', block)
        if not block.startswith("[[device]]") or not match or match.group(1) not in left:
            continue
        for key, value in left.pop(match.group(1)).items():
            if key not in SIZES:
                raise StudyError(f"{where}: {key} of {match.group(1)} is not a size ({', '.join(SIZES)})")
            block, count = re.subn(rf"(?m)^{key} = .*$", f"{key} = {value!r}", block)
            if count != 1:
                raise StudyError(f"{where}: device {match.group(1)} has no single {key} line")
        blocks[index] = block
    if left:
        raise StudyError(f"{where}: no device {', '.join(sorted(left))} in the sizing file")
    return "".join(blocks)


def estimate_netlist(schematic, wiring, cell="dtc", ground="vss"):
    """The schematic netlist with the extracted wiring of every net added as one capacitor to ground."""
    try:
        return bench.estimate_netlist(schematic, wiring, cell, ground)
    except LlasizeError as error:
        raise StudyError(str(error)) from None


def extracted_fingers(path, sizing):
    """Nodes of every finger of each device of the sizing file in an extracted netlist."""
    _, devices = read_sizing(sizing)
    elements = []
    for number, line in enumerate(logical_lines(Path(path).read_text()), 1):
        if line[:1] in "Xx":
            elements.append((line.split(), f"{path} line {number}"))
    matched, _ = map_fingers(read_fingers(elements), devices, path)
    return matched


def shifted_extracted(text, fingers, device, delta, kind):
    """The extracted netlist with the threshold of every finger of one device raised by delta volts, as
    llasize.comparator.split does on the schematic."""
    if kind not in ("nmos", "pmos"):
        raise StudyError(f"device {device} has type '{kind}', not nmos or pmos")
    terminals = {tuple(nodes[t] for t in order) for nodes in fingers for order in (("d", "g", "s", "b"), ("s", "g", "d", "b"))}
    lines, found = [], 0
    for line in logical_lines(text):
        words = line.split()
        if words[:1] and words[0][:1] in "Xx" and tuple(words[1:5]) in terminals:
            moved = f"{words[2]}_shift{found}"
            lines.append(" ".join([words[0], words[1], moved] + words[3:]))
            lines.append(f"vshift_{device.lower()}_{found} {moved} {words[2]} {-delta if kind == 'nmos' else delta:g}")
            found += 1
        else:
            lines.append(line)
    if found != len(fingers):
        raise StudyError(f"shifted {found} of the {len(fingers)} fingers of {device}")
    return "\n".join(lines) + "\n"


def series_resistor(text, device, terminal, ohms):
    """The schematic netlist with a resistor in series with one terminal of one device."""
    try:
        return in_series(text, device, terminal, "series", lambda moved, node: f"rseries_{device.lower()} {moved} {node} {ohms:g}")
    except LlasizeError as error:
        raise StudyError(str(error)) from None


# Parasitics removed by group

VARIANTS = ("extracted", "resistors shorted", "couplings grounded", "dip-din coupling grounded", "both")
SHORTED_OHMS = "1m"


def parasitic_variant(text, variant):
    """The extracted netlist with every resistor shorted, or with capacitors between two signal nets (or between
    dip and din only) each split into two capacitors to vss, or both."""
    if variant not in VARIANTS:
        raise StudyError(f"no parasitic variant '{variant}'")
    short = variant in ("resistors shorted", "both")
    ground = {"couplings grounded": "all", "both": "all", "dip-din coupling grounded": "dip-din"}.get(variant)
    lines = []
    for line in logical_lines(text):
        words = line.split()
        kind = words[0][:1].lower() if words else ""
        if short and kind == "r" and len(words) == 4:
            line = " ".join(words[:3] + [SHORTED_OHMS])
        elif ground and kind == "c" and len(words) == 4:
            nets = {net_of(words[1]), net_of(words[2])}
            signal = len(nets) == 2 and not nets & set(RAILS)
            if signal and (ground == "all" or nets == {"dip", "din"}):
                lines += [f"{words[0]}_p {words[1]} vss {words[3]}", f"{words[0]}_n {words[2]} vss {words[3]}"]
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def plan_parasitics(root, design, name, paths, types, vcm):
    """Shift runs of M5 and M9 on each parasitic variant of one sizing's extracted netlist, at tt."""
    folder = paths["extracted"].parent.parent.parent / "parasitics"
    folder.mkdir(parents=True, exist_ok=True)
    fingers = extracted_fingers(paths["extracted"], paths["sizing"])
    text = paths["extracted"].read_text()
    runs = []
    for index, variant in enumerate(VARIANTS):
        base = parasitic_variant(text, variant)
        for label, delta, device in [("none", 0.0, None)] + [(device, delta, device) for _, device, delta in PAIRS if device in ("M5", "M9")]:
            path = folder / f"variant{index}_{label}.spice"
            path.write_text(base if device is None else shifted_extracted(base, fingers[device], device, delta, types[device]))
            runs.append(((name, "parasitics", variant, label), offset_run, (root, design, path, folder / f"run{index}_{label}", "tt", vcm, None, FINE_SETTINGS)))
    return runs


def parasitics_report(name, results):
    lines = [f"== {name}: sensitivity at tt by parasitic variant", "| Netlist | M5/M6 | M9/M10 |", "|---|---|---|"]
    for variant in VARIANTS:
        cells = []
        base = results[(name, "parasitics", variant, "none")]
        for pair, device, delta in PAIRS:
            if device not in ("M5", "M9"):
                continue
            value = results[(name, "parasitics", variant, device)]
            cells.append("failed" if isinstance(value, Exception) or isinstance(base, Exception) else f"{(value - base) / (delta * 1e3):+.4f}")
        lines.append(f"| {variant} | {' | '.join(cells)} |")
    return "\n".join(lines)


# Folders

def prepare(root, design, entry, folder, log=print):
    """Render, draw and extract one sizing in a project folder of its own, and write its wiring estimate."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    for name in (f"specs/{design}.toml", f"signoff/{design}.toml", f"signoff/{design}.limits.toml"):
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / name, folder / name)
    base = root / "designs" / design / "sizing.toml"
    sizing = folder / "designs" / design / "sizing.toml"
    sizing.parent.mkdir(parents=True)
    sizing.write_text(changed_sizing(base.read_text(), entry.get("changes"), f"sizing {entry['name']}"))
    data = read_sizing(sizing)[0]

    # Render the views and draw the layout
    log(f"balance: {entry['name']}: rendering and drawing in {folder}")
    render(sizing, sizing.parent, folder)
    _, device_map = build_layout(data["kit"], data.get("block", "dtc"), sizing, folder / "build" / design, log=lambda text: None)

    # Extract with the sign-off command's own match
    result = subprocess.run(["signoff", "extract", f"signoff/{design}.toml"], cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    cell = data["cell"]
    extracted = folder / "build" / "extracted" / f"{cell}.spice"
    if result.returncode != 0 or not extracted.is_file():
        raise StudyError(f"signoff extract failed for {entry['name']}, see {folder / 'extract.log'}")

    # Add the extracted wiring to the schematic
    wiring = read_netlist(extracted, cell)["wiring"]
    estimate = folder / "estimate.spice"
    estimate.write_text(estimate_netlist((sizing.parent / f"{cell}.spice").read_text(), wiring, cell))
    return {"sizing": sizing, "extracted": extracted, "estimate": estimate, "area_um2": device_map["area_um2"], "cell": cell}


def worst(values, what, figure=lambda value: value):
    """The value whose figure has the largest magnitude."""
    values = list(values)
    if not values:
        raise StudyError(f"no {what} to take the worst of")
    return max(values, key=lambda value: abs(figure(value)))


def balance(extracted, sizing, cell="dtc"):
    """Largest capacitance, coupling and resistance imbalance of the matched halves of an extracted netlist."""
    data = read_netlist(extracted, cell)
    wiring = data["wiring"]
    pairs = pairs_of(wiring)
    capacitance = worst((wiring[p] - wiring[n] for p, n in pairs), "pair capacitance")
    coupling = worst((to_p - to_n for _, _, _, to_p, to_n in coupling_imbalances(data["coupling"], pairs)), "coupling")
    rows, _ = resistance_report(extracted, sizing, data)
    resistance = worst(rows, "path resistance", lambda row: row[-1])
    return {"capacitance_ff": capacitance, "coupling_ff": coupling, "resistance_ohm": resistance[-1],
            "resistance_at": f"{resistance[0]}/{resistance[1]} {resistance[2]}"}


# Runs

def systematic_run(root, design, netlist, folder, corner):
    """Offset without mismatch by common mode, from one run of the systematic bench at one corner."""
    deck, kit = bench_deck(root, design, "systematic", corner, netlist=netlist)
    run_deck(deck, folder, kit, expect=["vicm_v", "vsys_mv"], name="systematic")
    return systematic_figures((Path(folder) / "systematic.log").read_text(errors="replace"))


def systematic_figures(log_text):
    printed = parse_figures(log_text)
    modes, offsets = printed.get("vicm_v", []), printed.get("vsys_mv", [])
    if not offsets or len(modes) != len(offsets):
        raise StudyError(f"the systematic bench printed {len(modes)} common modes and {len(offsets)} offsets")
    try:
        return {round(float(mode), 4): float(offset) for mode, offset in zip(modes, offsets)}
    except ValueError:
        raise StudyError(f"the systematic bench printed a figure that is not a number: {modes} {offsets}") from None


def decision_run(root, design, netlist, folder, corner):
    """Decision time at the corner's vcm and at its range ends, or the error of a wrong or missing decision."""
    deck, kit = bench_deck(root, design, "decision", corner, netlist=netlist)
    try:
        figures = run_deck(deck, folder, kit, expect=["tdec_ns", "tdec_range_ns"], name="decision")
    except SpiceError as error:
        return None, str(error)
    return (figures["tdec_ns"], figures["tdec_range_ns"]), ""


def plan_runs(root, design, name, paths, samples, sigma_vcm, types):
    """Every run of one sizing as (key, function, arguments)."""
    spec = load_spec(Path(root) / f"specs/{design}.toml", root)
    folder = paths["extracted"].parent.parent.parent / "runs"
    runs = []
    for corner in spec.corners:
        runs.append(((name, "nominal", corner.name), systematic_run, (root, design, paths["extracted"], folder / f"nominal_{corner.name}", corner.name)))
    for corner in spec.corners:
        runs.append(((name, "decision", corner.name), decision_run, (root, design, paths["extracted"], folder / f"decision_{corner.name}", corner.name)))

    # Shift one device of each pair in both netlists, at the typical corner's vcm and at VDD
    tt = spec.corner("tt")
    fingers = extracted_fingers(paths["extracted"], paths["sizing"])
    texts = {"extracted": paths["extracted"].read_text(), "estimate": paths["estimate"].read_text()}
    for vcm in (tt.params["vcm"], tt.vdd):
        for view in texts:
            shifts = [("none", 0.0, None)] + [(device, delta, device) for _, device, delta in PAIRS]
            for label, delta, device in shifts:
                path = folder / f"shift_{view}_{label}.spice"
                if not path.exists():
                    path.parent.mkdir(parents=True, exist_ok=True)
                    if device is None:
                        text = texts[view]
                    elif view == "extracted":
                        text = shifted_extracted(texts[view], fingers[device], device, delta, types[device])
                    else:
                        text = shifted_netlist(texts[view], device, delta, types[device])
                    path.write_text(text)
                runs.append(((name, "shift", view, vcm, label), offset_run, (root, design, path, folder / f"shift_{view}_{label}_{vcm}", "tt", vcm, None, FINE_SETTINGS)))

    # Sample the offset of both netlists at the sigma's vcm
    for view in ("extracted", "estimate"):
        for seed in range(1, samples + 1):
            runs.append(((name, "sample", view, seed), offset_run, (root, design, paths[view], folder / f"sample_{view}_{seed}", "tt", sigma_vcm, seed, None)))
    return runs


def run_all(runs, jobs, log=print):
    """Results by key, the error in place of a failed run's figure."""
    return run_parallel(runs, jobs, log, "balance")


# Figures

def summarise(name, results, samples):
    """Nominal offsets, decisions, sensitivity ratios and the sigma ratio of one sizing."""
    mine = {key[1:]: value for key, value in results.items() if key[0] == name}
    nominal = {}
    for key, value in mine.items():
        if key[0] == "nominal":
            if isinstance(value, Exception):
                nominal[(key[1], None)] = value
            else:
                nominal.update({(key[1], vcm): offset for vcm, offset in value.items()})
    decisions = {key[1]: value for key, value in mine.items() if key[0] == "decision"}
    sensitivities = {}
    for key, value in mine.items():
        if key[0] != "shift" or key[3] == "none":
            continue
        _, view, vcm, device = key
        base = mine[("shift", view, vcm, "none")]
        pair, _, delta = next(entry for entry in PAIRS if entry[1] == device)
        if isinstance(value, Exception) or isinstance(base, Exception):
            sensitivities.setdefault((pair, vcm), {})[view] = None
        else:
            sensitivities.setdefault((pair, vcm), {})[view] = (value - base) / (delta * 1e3)
    sigma = {}
    for view in ("extracted", "estimate"):
        values = [mine[("sample", view, seed)] for seed in range(1, samples + 1)]
        failed = [value for value in values if isinstance(value, Exception)]
        sigma[view] = None if failed or len(values) < 2 else statistics.stdev(values)
    return nominal, decisions, sensitivities, sigma


def judge(nominal, decisions, sensitivities):
    """Reasons why a sizing is not balanced, empty when it is."""
    reasons = []
    for (corner, vcm), value in sorted(nominal.items()):
        if isinstance(value, Exception):
            reasons.append(f"no offset at {corner} ({str(value).split(';')[0][:160]})")
        elif not -OFFSET_LIMIT_MV <= value <= OFFSET_LIMIT_MV:
            reasons.append(f"offset without mismatch {value:+.3f} mV at {corner}, vcm {vcm} V")
    for corner, (times, error) in sorted(decisions.items()):
        if times is None:
            reasons.append(f"decision at {corner}: {error.split(';')[0][:160]}")
    for (pair, vcm), views in sorted(sensitivities.items()):
        extracted, estimate = views.get("extracted"), views.get("estimate")
        if extracted is None or estimate is None:
            reasons.append(f"no sensitivity of {pair} at vcm {vcm} V")
        elif pair in JUDGED_PAIRS and abs(extracted / estimate - 1) > SENSITIVITY_TOLERANCE:
            reasons.append(f"{pair} sensitivity {extracted:+.4f} against {estimate:+.4f} on the estimate at vcm {vcm} V")
    return reasons


def number(value, digits=3):
    if value is None or isinstance(value, Exception):
        return "failed"
    return f"{value:+.{digits}f}"


def report(entries, prepared, results, samples, sigma_vcm):
    lines = []
    for entry in entries:
        name = entry["name"]
        nominal, decisions, sensitivities, sigma = summarise(name, results, samples)
        figures = prepared[name]
        lines.append(f"== {name}: {entry.get('about', 'the committed sizing')}, area {figures['area_um2']:.1f} um2")
        lines.append("offset without mismatch (mV): " + ", ".join(
            f"{corner} {vcm:g} V {number(value)}" if vcm is not None else f"{corner} {number(value)}"
            for (corner, vcm), value in sorted(nominal.items(), key=lambda item: (item[0][0], item[0][1] or 0))))
        lines.append("decision at 1 mV (ns, corner vcm / range ends): " + ", ".join(
            f"{corner} {times[0]:.3f} / {times[1]:.3f}" if times else f"{corner} wrong or none" for corner, (times, _) in sorted(decisions.items())))
        lines.append("| Pair | vcm (V) | Sensitivity, extracted | Sensitivity, estimate | Ratio |")
        lines.append("|---|---|---|---|---|")
        for (pair, vcm), views in sorted(sensitivities.items(), key=lambda item: (item[0][1], item[0][0])):
            extracted, estimate = views.get("extracted"), views.get("estimate")
            ratio = f"{extracted / estimate:.3f}" if extracted is not None and estimate else "failed"
            lines.append(f"| {pair} | {vcm:g} | {number(extracted, 4)} | {number(estimate, 4)} | {ratio} |")
        if samples:
            ratio = sigma["extracted"] / sigma["estimate"] if sigma["extracted"] and sigma["estimate"] else None
            lines.append(f"offset sigma at tt, vcm {sigma_vcm:g} V, seeds 1 to {samples}: extracted {number(sigma['extracted'])} mV, estimate {number(sigma['estimate'])} mV, "
                         f"ratio {ratio:.3f} (no pass mark)" if ratio else "ratio failed")
        wiring = figures["balance"]
        lines.append(f"wiring balance: capacitance {wiring['capacitance_ff']:+.4f} fF, coupling {wiring['coupling_ff']:+.4f} fF, "
                     f"resistance {wiring['resistance_ohm']:+.3f} ohm at {wiring['resistance_at']}")
        reasons = judge(nominal, decisions, sensitivities)
        lines.append("balanced" if not reasons else "not balanced: " + "; ".join(reasons))
    return "\n".join(lines)


# Offset per ohm of series resistance in one matched terminal

SERIES_TERMINALS = (("M1", "s"), ("M1", "d"), ("M5", "s"), ("M5", "d"), ("M5", "g"), ("M9", "s"), ("M9", "d"), ("M9", "g"),
                    ("M3", "s"), ("M7", "s"))


def per_ohm(root, design, out, corners, ohms, jobs, log=print):
    """Offset per ohm with a resistor in series with one terminal of the schematic, by corner and vcm at VDD."""
    spec = load_spec(Path(root) / f"specs/{design}.toml", root)
    folder = Path(root) / "designs" / design
    schematic = (folder / f"{read_sizing(folder / 'sizing.toml')[0]['cell']}.spice").read_text()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    base = out / "schematic.spice"
    base.write_text(schematic)
    runs = []
    for corner in corners:
        runs.append(((corner, "none"), systematic_run, (root, design, base, out / f"{corner}_none", corner)))
        for device, terminal in SERIES_TERMINALS:
            path = out / f"series_{device}_{terminal}.spice"
            path.write_text(series_resistor(schematic, device, terminal, ohms))
            runs.append(((corner, f"{device}.{terminal}"), systematic_run, (root, design, path, out / f"{corner}_{device}_{terminal}", corner)))
    results = run_all(runs, jobs, log)
    at_vdd = {corner: round(spec.corner(corner).vdd, 4) for corner in corners}
    results = {key: value if isinstance(value, Exception) else value[at_vdd[key[0]]] for key, value in results.items()}
    lines = [f"| Terminal | {' | '.join(f'{corner}, vcm at VDD (mV/ohm)' for corner in corners)} |", "|---|" + "---|" * len(corners)]
    for device, terminal in SERIES_TERMINALS:
        cells = []
        for corner in corners:
            value, base = results[(corner, f"{device}.{terminal}")], results[(corner, "none")]
            cells.append("failed" if isinstance(value, Exception) or isinstance(base, Exception) else f"{(value - base) / ohms:+.4f}")
        lines.append(f"| {device} {terminal} | {' | '.join(cells)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.layout.studies.balance", description="Draw, extract and measure a list of comparator sizings, each in a folder of its own.")
    parser.add_argument("--study", default=str(STUDY), help="list of sizings (default the study file beside this module)")
    parser.add_argument("--only", default="", help="comma-separated names of the sizings to run")
    parser.add_argument("--samples", type=int, default=80, help="mismatch samples of each netlist for the sigma ratio, 0 for none")
    parser.add_argument("--sigma-vcm", type=float, default=1.8, help="vcm of the sigma ratio in V (default VDD of tt)")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--parasitics", action="store_true",
                        help="instead, measure the M5/M6 and M9/M10 sensitivities at --sigma-vcm with groups of parasitics removed")
    parser.add_argument("--per-ohm", type=float, metavar="OHMS",
                        help="instead, put OHMS in series with one terminal of the schematic at a time and print the offset per ohm")
    parser.add_argument("--out", default="build/balance")
    arguments = parser.parse_args(argv)
    root = Path(".").resolve()
    out = Path(arguments.out).resolve()
    try:
        design, entries = read_study(arguments.study)
        if arguments.per_ohm is not None:
            if arguments.per_ohm <= 0:
                raise StudyError("--per-ohm needs a resistance above zero")
            print(per_ohm(root, design, out / "per_ohm", ("tt", "ss_cold", "ff_hot"), arguments.per_ohm, arguments.jobs))
            return 0
        if arguments.only:
            wanted = arguments.only.split(",")
            unknown = set(wanted) - {entry["name"] for entry in entries}
            if unknown:
                raise StudyError(f"no sizing {', '.join(sorted(unknown))} in {arguments.study}")
            entries = [entry for entry in entries if entry["name"] in wanted]
        if arguments.samples == 1 or arguments.samples < 0:
            raise StudyError("a sigma needs at least two samples, or 0 for none")

        # Draw and extract each sizing, one folder a worker
        with ThreadPoolExecutor(max(1, arguments.jobs)) as pool:
            folders = list(pool.map(lambda entry: prepare(root, design, entry, out / entry["name"]), entries))
        prepared = dict(zip((entry["name"] for entry in entries), folders))
        for name, paths in prepared.items():
            paths["balance"] = balance(paths["extracted"], paths["sizing"], paths["cell"])

        # Measure every sizing
        runs = []
        for name, paths in prepared.items():
            types = {device["name"]: device["type"] for device in read_sizing(paths["sizing"])[0]["device"]}
            if arguments.parasitics:
                runs += plan_parasitics(root, design, name, paths, types, arguments.sigma_vcm)
            else:
                runs += plan_runs(root, design, name, paths, arguments.samples, arguments.sigma_vcm, types)
        print(f"balance: {len(runs)} ngspice runs on {arguments.jobs} workers", flush=True)
        results = run_all(runs, arguments.jobs)
        if arguments.parasitics:
            print("\n".join(parasitics_report(name, results) for name in prepared))
            return 0
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(entries, prepared, results, arguments.samples, arguments.sigma_vcm))
    return 0


if __name__ == "__main__":
    sys.exit(main())
