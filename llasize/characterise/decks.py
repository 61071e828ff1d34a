"""Characterisation decks."""

import math
from dataclasses import dataclass, field

from llasize.spice import models_include

SEED_BASE = {"fit": 1000, "cross": 9000}

# Solver tolerances of every deck, chosen against a run ten times tighter at the narrowest mismatch geometry
# and at the hot corner; PSP stalls in the DC sweep at reltol 1e-6
SOLVER_OPTIONS = {"reltol": 1e-4, "abstol": 1e-13, "vntol": 1e-7}


@dataclass(frozen=True)
class Task:
    """One deck in its own run folder, with the data files it writes and the figures it prints."""

    key: str
    deck: str
    outputs: dict = field(default_factory=dict)
    expect: tuple = ()


def grid(stop, step):
    """Points 0, step, 2 step, ... up to stop, each rounded to the step's digits."""
    count = int(math.floor(stop / step + 1e-9)) + 1
    return [round(index * step, 6) for index in range(count)]


def vsb_values(plan, vdd):
    """Source-body voltages from 0 to VDD/2."""
    points = plan.vsb_points
    return [round(index * vdd / 2 / (points - 1), 6) for index in range(points)]


def mismatch_seed(plan, purpose, model, position):
    """Seed of one mismatch deck, a fixed function of the device's place in the plan and the geometry's place in its list."""
    models = [transistor.model for transistor in plan.transistors] + [resistor.model for resistor in plan.resistors]
    return SEED_BASE[purpose] + 100 * (models.index(model) + 1) + position


def instance_sizes(plan, w, l):
    length = plan.kit.get("diffusion_length_um", 0.0)
    return plan.instance.format(w=f"{w:g}", l=f"{l:g}", ad=f"{w * length:.6g}", pd=f"{2 * (w + length):.6g}")


def task_key(*parts):
    return "_".join(str(part).replace(".", "p").replace("-", "m") for part in parts)


def corner_header(plan, title, process, temp, res="typ", mismatch=False, seed=None, solver=None):
    lines = [title, "* models", models_include(plan.kit, process, temp, res=res, mismatch=mismatch).rstrip()]
    options = dict(SOLVER_OPTIONS, **(solver or {}))
    lines.append(".options " + " ".join(f"{name}={value:g}" for name, value in options.items()))
    if seed is not None:
        lines.append(f".options seed={seed}")
    return lines


def gmid_task(plan, transistor, corner, solver=None):
    """gm/ID deck: one device per length and source-body voltage, DC sweep of VGS, then AC at every VGS point."""
    sign = 1 if transistor.polarity == "n" else -1
    vdd = corner.vdd
    points = grid(vdd, plan.vgs_step_v)
    vds = vdd / 2
    lines = corner_header(plan, f"gm/ID sweep of {transistor.model} at {corner.name}", corner.process, corner.temp, corner.res,
                          solver=solver)

    # Place one device per length and source-body voltage
    lines.append("* devices, each with its own gate, drain and body source")
    instances = []
    for l in plan.lengths_um:
        for vsb in vsb_values(plan, vdd):
            index = len(instances) + 1
            instances.append((l, vsb))
            lines += [
                f"x{index} d{index} g{index} 0 b{index} {transistor.model} {instance_sizes(plan, plan.gmid_width_um, l)}",
                f"vg{index} g{index} g 0", f"vd{index} d{index} d 0", f"vb{index} b{index} 0 {-sign * vsb:g}",
            ]
    lines += ["* bias", "vgate g 0 0", f"vdrain d 0 {sign * vds:g}"]

    # Sweep VGS, then excite every gate and then every drain at each VGS point
    count = len(instances)
    currents = " ".join(f"i(vd{index})" for index in range(1, count + 1))
    both = " ".join(f"i(vg{index}) i(vd{index})" for index in range(1, count + 1))
    values = " ".join(f"{sign * value:g}" for value in points)
    frequency = f"{plan.ac_frequency_hz:g}"
    lines += [
        ".control", "set wr_singlescale", "set appendwrite",
        f"dc vgate 0 {sign * points[-1]:g} {sign * plan.vgs_step_v:g}",
        f"wrdata gmid_dc.txt {currents}",
    ]
    for excited, quiet, output in (("vg", "vd", "gmid_gate.txt"), ("vd", "vg", "gmid_drain.txt")):
        lines += [f"alter {excited}{index} acmag=1" for index in range(1, count + 1)]
        lines += [f"alter {quiet}{index} acmag=0" for index in range(1, count + 1)]
        lines += [
            f"foreach vgs {values}", "  alter vgate dc = $vgs", f"  ac lin 1 {frequency} {frequency}",
            f"  wrdata {output} {both}", "  destroy", "end",
        ]
    lines += [".endc", ".end"]
    outputs = {"gmid_dc.txt": 1 + count, "gmid_gate.txt": 1 + 4 * count, "gmid_drain.txt": 1 + 4 * count}
    task = Task(task_key("gmid", transistor.short, corner.name), "\n".join(lines) + "\n", outputs)
    return task, {"instances": instances, "points": points, "vds": vds, "sign": sign}


def ron_task(plan, corner):
    """On-resistance deck: every transistor at full gate drive with 10 mV across it."""
    lines = corner_header(plan, f"On-resistance at {corner.name}", corner.process, corner.temp, corner.res)
    lines.append("* devices, source and body at the rail, gate at the full supply")
    names = []
    for transistor in plan.transistors:
        sign = 1 if transistor.polarity == "n" else -1
        gate = f"g{transistor.key}"
        lines.append(f"v{gate} {gate} 0 {sign * corner.vdd:g}")
        for number, l in enumerate(plan.ron_lengths_um, 1):
            name = f"{transistor.key}{number}"
            names.append((transistor, l, name))
            lines += [f"x{name} d{name} {gate} 0 0 {transistor.model} {instance_sizes(plan, plan.gmid_width_um, l)}",
                      f"vd{name} d{name} 0 {sign * 0.01:g}"]
    lines += [".control", "op"]
    for transistor, l, name in names:
        sign = 1 if transistor.polarity == "n" else -1
        lines += [f"let id_{name} = {-sign} * i(vd{name})", f"print id_{name}"]
    lines += [".endc", ".end"]
    task = Task(task_key("ron", corner.name), "\n".join(lines) + "\n", expect=tuple(f"id_{name}" for _, _, name in names))
    return task, {"devices": names, "vds": 0.01}


def mismatch_task(plan, transistor, geometry, seed, samples, label="fit", solver=None):
    """Mismatch deck of one geometry: every sample's pair in one deck, since each instance draws its own mismatch."""
    w, l = geometry
    sign = 1 if transistor.polarity == "n" else -1
    corner = plan.typical
    vdd = corner.vdd
    points = grid(vdd, plan.mismatch_vgs_step_v)
    lines = corner_header(plan, f"Mismatch of {transistor.model} W {w:g} L {l:g}, {samples} pairs",
                          corner.process, corner.temp, corner.res, mismatch=True, seed=seed, solver=solver)
    lines.append("* pairs, each device with its own drain source")
    for index in range(1, 2 * samples + 1):
        lines += [f"x{index} d{index} g 0 0 {transistor.model} {instance_sizes(plan, w, l)}", f"vd{index} d{index} d 0"]
    currents = " ".join(f"i(vd{index})" for index in range(1, 2 * samples + 1))
    lines += [
        "* bias", "vgate g 0 0", f"vdrain d 0 {sign * vdd / 2:g}",
        ".control", "set wr_singlescale",
        f"dc vgate 0 {sign * points[-1]:g} {sign * plan.mismatch_vgs_step_v:g}",
        f"wrdata mismatch.txt {currents}", ".endc", ".end",
    ]
    key = task_key("mismatch", label, transistor.short, f"w{w:g}", f"l{l:g}")
    task = Task(key, "\n".join(lines) + "\n", {"mismatch.txt": 1 + 2 * samples})
    return task, {"points": points, "sign": sign, "geometry": geometry, "seed": seed, "samples": samples}


def pair_task(plan, transistor, geometry, current, seed, samples):
    """Diode-connected pairs fed by one current each, for the cross-check of sigma(dVGS)."""
    w, l = geometry
    sign = 1 if transistor.polarity == "n" else -1
    corner = plan.typical
    lines = corner_header(plan, f"Diode-connected pairs of {transistor.model} W {w:g} L {l:g} at {current:.4g} A",
                          corner.process, corner.temp, corner.res, mismatch=True, seed=seed)
    lines.append("* pairs, each device fed by its own current")
    for index in range(1, 2 * samples + 1):
        feed = f"0 d{index}" if sign > 0 else f"d{index} 0"
        lines += [f"x{index} d{index} d{index} 0 0 {transistor.model} {instance_sizes(plan, w, l)}",
                  f"i{index} {feed} {current:.6g}"]
    voltages = " ".join(f"v(d{index})" for index in range(1, 2 * samples + 1))
    lines += [
        "* single-point sweep, so that the operating point is written as one row",
        "vpoint point 0 0", "rpoint point 0 1k",
        ".control", "set wr_singlescale", "dc vpoint 0 0 1", f"wrdata pair.txt {voltages}", ".endc", ".end",
    ]
    key = task_key("pair", transistor.short, f"w{w:g}", f"l{l:g}", seed)
    task = Task(key, "\n".join(lines) + "\n", {"pair.txt": 1 + 2 * samples})
    return task, {"sign": sign, "geometry": geometry, "seed": seed, "samples": samples, "current": current}


def resistor_task(plan, resistor, geometry, seed, samples, label="fit"):
    """Mismatch deck of one resistor geometry, every pair at 1 V."""
    w, l = geometry
    corner = plan.typical
    lines = corner_header(plan, f"Mismatch of {resistor.model} W {w:g} L {l:g}, {samples} pairs",
                          corner.process, corner.temp, corner.res, mismatch=True, seed=seed)
    lines.append("* pairs, each resistor with its own current probe")
    for index in range(1, 2 * samples + 1):
        lines += [f"x{index} r{index} 0 0 {resistor.model} {resistor.instance.format(w=f'{w:g}', l=f'{l:g}')}",
                  f"vr{index} top r{index} 0"]
    currents = " ".join(f"i(vr{index})" for index in range(1, 2 * samples + 1))
    lines += [
        "* bias", "vtop top 0 1",
        ".control", "set wr_singlescale", "dc vtop 1 1 1", f"wrdata resistor.txt {currents}", ".endc", ".end",
    ]
    key = task_key("resistor", label, resistor.short, f"w{w:g}", f"l{l:g}")
    task = Task(key, "\n".join(lines) + "\n", {"resistor.txt": 1 + 2 * samples})
    return task, {"geometry": geometry, "seed": seed, "samples": samples}
