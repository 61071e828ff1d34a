# First-order estimates of the double-tail comparator

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from llasize import LlasizeError
from llasize.kits import device_entry, load_kit
from llasize.sizing import read_sizing
from llasize.spec import load_spec
from llasize.spice import corner_models, read_wrdata, run_deck

# Nodes that swing once per cycle, with the swing as a fraction of the rail or a formula below
SWITCHED = ("dip", "din", "lp", "xp", "outp", "clkb")
BOLTZMANN = 1.380649e-23

PORT_LOADS = ("outp", "outn")

# Clock edge of the benches
CLOCK_EDGE_S = 20e-12


@dataclass
class Estimate:
    corner: str
    vdd: float
    vcm: float
    fclk: float
    figures: dict = field(default_factory=dict)
    terms: dict = field(default_factory=dict)
    operating: dict = field(default_factory=dict)


def read_devices(sizing_path):
    data = read_sizing(sizing_path)
    devices = {entry["name"]: entry for entry in data.get("device", [])}
    needed = {"Mtail1", "M1", "M2", "M5", "M7", "M9", "Mtail2"}
    missing = needed - devices.keys()
    if missing:
        raise LlasizeError(f"sizing file {sizing_path} lacks {', '.join(sorted(missing))}")
    return devices


def instance(kit, name, device, d, g, s, b):
    """One transistor line in the xschem export's own form, with its diffusion areas."""
    model = device_entry(kit, device["type"], device.get("vt", ""))["model"]
    w, l, nf = device["w"], device["l"], device["nf"]
    finger = w / nf
    drains = (nf + 1) // 2
    sources = (nf + 2) // 2
    length = kit["diffusion_length_um"]
    return (
        f"x{name} {d} {g} {s} {b} {model} L={l:g} W={w:g} nf={nf} "
        f"ad={drains * finger * length:.6g} as={sources * finger * length:.6g} "
        f"pd={2 * drains * (finger + length):.6g} ps={2 * sources * (finger + length):.6g}"
    )


def probe(kit, name, device, quantity):
    model = device_entry(kit, device["type"], device.get("vt", ""))["model"]
    return f"@m.x{name.lower()}.m{model}[{quantity}]"


def operating_deck(kit, corner, devices):
    """One .op deck with a fixture per device at the bias that the estimate needs."""
    vdd = corner.vdd
    vcm = corner.params["vcm"]
    lines = ["Comparator device operating points", corner_models(kit, corner).rstrip()]
    lines += [f"vvdd vdd 0 {vdd:g}", f"vmid mid 0 {vdd / 2:g}", f"vcm cm 0 {vcm:g}"]

    # Preamp at the start of evaluation, both drains at vdd
    lines.append(instance(kit, "tail", devices["Mtail1"], "tail", "vdd", "0", "0"))
    lines.append(instance(kit, "pair", devices["M1"], "vdd", "cm", "tail", "0"))
    lines.append(instance(kit, "pair2", devices["M2"], "vdd", "cm", "tail", "0"))

    # Pair with its channel formed at the end of evaluation (drain and source at ground)
    lines.append(instance(kit, "pairon", devices["M1"], "0", "cm", "0", "0"))

    # Every device at mid-rail for its capacitances, NMOS to ground and PMOS to vdd
    for name, device in devices.items():
        if device["type"] == "nmos":
            lines.append(instance(kit, f"c{name}", device, "mid", "mid", "0", "0"))
        else:
            lines.append(instance(kit, f"c{name}", device, "mid", "mid", "vdd", "vdd"))

    # Every device fully on with its drain at mid-rail, for its drive current
    for name, device in devices.items():
        if device["type"] == "nmos":
            lines.append(instance(kit, f"on{name}", device, "mid", "vdd", "0", "0"))
        else:
            lines.append(instance(kit, f"on{name}", device, "mid", "0", "vdd", "vdd"))

    # Latch tail fully on with its latch at mid-rail
    lines.append(instance(kit, "ltail", devices["Mtail2"], "mid", "0", "vdd", "vdd"))

    prints = []
    for quantity in ("id", "gm", "vth"):
        prints.append(("pair_" + quantity, probe(kit, "pair", devices["M1"], quantity)))
    prints.append(("tail_id", probe(kit, "tail", devices["Mtail1"], "id")))
    prints.append(("pairon_cgg", probe(kit, "pairon", devices["M1"], "cgg")))
    prints.append(("ltail_id", probe(kit, "ltail", devices["Mtail2"], "id")))
    prints.append(("tail_voltage", "v(tail)"))
    for name, device in devices.items():
        for quantity in ("cgg", "capbd", "capbs", "cgdo", "cgso", "gm", "vth"):
            prints.append((f"{name}_{quantity}", probe(kit, f"c{name}", device, quantity)))
        prints.append((f"{name}_ion", probe(kit, f"on{name}", device, "id")))

    lines += [".control", "op"]
    for label, expression in prints:
        lines.append(f"let {label} = {expression}")
        lines.append(f'echo "{label} = $&{label}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", [label for label, _ in prints]


def node_capacitance(node, devices, values, cload):
    """Gate, junction and overlap capacitance of every terminal on the node, plus the load."""
    total = 0.0
    for name, device in devices.items():
        if device["g"] == node:
            total += values[f"{name}_cgg"]
        if device["d"] == node:
            total += values[f"{name}_capbd"] + values[f"{name}_cgdo"]
        if device["s"] == node:
            total += values[f"{name}_capbs"] + values[f"{name}_cgso"]
        if device["d"] == node and device["s"] == node and device["g"] != node:
            total += values[f"{name}_cgg"] - values[f"{name}_cgdo"] - values[f"{name}_cgso"]
    if node in PORT_LOADS:
        total += cload
    return total


def estimate(kit, corner, devices, run_dir):
    """Supply current and decision time of one corner from its operating points."""
    deck, labels = operating_deck(kit, corner, devices)
    values = run_deck(deck, run_dir, kit, expect=labels, name=f"op_{corner.name}")
    vdd = corner.vdd
    vcm = corner.params["vcm"]
    fclk = corner.params["fclk"]
    cload = corner.params["cload"]
    result = Estimate(corner.name, vdd, vcm, fclk, operating=values)

    # Charge per cycle of the switched nodes, one side of the latch and output
    caps = {node: node_capacitance(node, devices, values, cload) for node in SWITCHED}
    charges = {node: caps[node] * vdd for node in SWITCHED}

    # Latch tail node falls to about |VTp| during reset
    ltop = node_capacitance("ltop", devices, values, 0.0)
    vtp = abs(values["M5_vth"])
    charges["ltop"] = ltop * max(vdd - vtp, 0.0)

    # Pair channels and the tail node are refilled through the pair from vdd during reset
    vtn = abs(values["M1_vth"])
    swing = max(min(vcm - vtn, vdd), 0.0)
    tail = node_capacitance("tail", devices, values, 0.0)
    charges["pair channels"] = 2 * values["pairon_cgg"] * swing
    charges["tail"] = tail * swing

    result.terms["charge_fc"] = {node: charge * 1e15 for node, charge in charges.items()}
    result.terms["capacitance_ff"] = {node: cap * 1e15 for node, cap in caps.items()} | {"ltop": ltop * 1e15, "tail": tail * 1e15}

    # Clock inverter turns the latch tail on
    t_clock = caps["clkb"] * (vdd / 2) / abs(values["M20_ion"])

    # Preamp integrates until Di has fallen to mid-rail, where the latch input devices let go
    itail = abs(values["tail_id"])
    gm_id = values["pair_gm"] / abs(values["pair_id"])
    c_di = caps["dip"]
    kick = values["M3_cgg"] * vdd / c_di
    t_pre = c_di * (vdd / 2 + kick) / (itail / 2)
    gain = gm_id * (vdd / 2 + kick)

    # Latch regenerates from the Di difference passed on by M9 and M10
    c_latch = node_capacitance("lp", devices, values, 0.0)
    gm_latch = values["M5_gm"] + values["M7_gm"]
    tau = c_latch / gm_latch
    dv0 = gain * 1e-3 * values["M9_gm"] / gm_latch
    t_latch = tau * math.log((vdd / 2) / dv0)

    # Two inverters into their loads, each to half swing at full drive
    t_inverters = caps["xp"] * (vdd / 2) / abs(values["M12_ion"]) + caps["outp"] * (vdd / 2) / abs(values["M13_ion"])

    result.terms["decision_ps"] = {
        "clock inverter": t_clock * 1e12,
        "preamp integration": t_pre * 1e12,
        "latch regeneration": t_latch * 1e12,
        "inverters": t_inverters * 1e12,
    }
    result.terms["preamp"] = {
        "tail current uA": itail * 1e6,
        "tail voltage V": values["tail_voltage"],
        "reset kick on Di V": kick,
        "latch tail current uA": abs(values["ltail_id"]) * 1e6,
        "pair gm/ID 1/V": gm_id,
        "preamp gain": gain,
        "latch tau ps": tau * 1e12,
        "latch start mV": dv0 * 1e3,
    }
    result.figures["tdec_ns"] = (t_clock + t_pre + t_latch + t_inverters) * 1e9

    # Input-referred noise of the preamp integration, the Di reset and the latch, the pair's
    # channel noise factor taken from the model, because it is near 2 and not the long-channel 2/3
    kt = BOLTZMANN * (corner.temp + 273.15)
    gamma = channel_noise_factor(kit, corner, devices, values["tail_voltage"], run_dir)
    preamp = 4 * kt * gamma / (gm_id * c_di * (vdd / 2 + kick))
    reset = 2 * kt / c_di / gain**2
    latch = 2 * kt / c_latch / gain**2
    result.terms["noise"] = {"channel noise factor": gamma, "window ps": t_pre * 1e12, "gain": gain}
    result.terms["noise_uv"] = {
        "preamp": math.sqrt(preamp) * 1e6,
        "reset": math.sqrt(reset) * 1e6,
        "latch": math.sqrt(latch) * 1e6,
    }
    result.figures["vn_mv"] = math.sqrt(preamp + reset + latch) * 1e3

    # Latch tail current runs through M9 or M10 to ground until the preamp lets go
    charges["latch crowbar"] = abs(values["ltail_id"]) * t_pre
    result.terms["charge_fc"]["latch crowbar"] = charges["latch crowbar"] * 1e15
    result.figures["idd_ua"] = sum(charges.values()) * fclk * 1e6
    return result


def channel_noise_factor(kit, corner, devices, tail_voltage, run_dir, frequency=1e9):
    """Channel noise factor of one input device at the start of evaluation, from the model's .noise.

    The device has its drain at vdd, its gate at vcm and its source at the preamp tail voltage, and
    gamma is its input-referred white density times gm over 4kT.
    """
    vdd = corner.vdd
    vcm = corner.params["vcm"]
    lines = [
        "Input device channel noise", corner_models(kit, corner).rstrip(),
        f"vd d 0 {vdd:g}", f"vg g 0 dc {vcm:g} ac 1", f"vs s 0 {tail_voltage:g}",
        instance(kit, "pair", devices["M1"], "d", "g", "s", "0"),
        "hsense out 0 vd 1",
        ".control", "op", f"let gm = {probe(kit, 'pair', devices['M1'], 'gm')}", 'echo "pair_gm = $&gm"',
        f"noise v(out) vg lin 1 {frequency:g} {frequency:g}", "setplot noise1",
        "let density = inoise_spectrum", 'echo "pair_density = $&density"', ".endc", ".end",
    ]
    values = run_deck("\n".join(lines) + "\n", run_dir, kit, expect=["pair_gm", "pair_density"], name=f"noise_{corner.name}")
    kt = BOLTZMANN * (corner.temp + 273.15)
    return values["pair_density"] ** 2 * values["pair_gm"] / (4 * kt)


# Nets held by the clock phase of evaluation, and nets that the preamp gain model leaves out
EVALUATION_LEVELS = {"clk": "vdd", "clkb": "0"}
LATCH_SIDE = {"dip", "din", "lp", "ln", "ltop", "xp", "xn", "outp", "outn"}
INTEGRATION_STEP_S = 0.5e-12
FIRE_LOOP_GAIN = 2.0
PAIR_CUTOFF_A = 1e-7
INTEGRATION_LIMIT_S = 5e-9


def tail_network(devices):
    """Devices and nets behind the pair's tail: every device reached from the tail through drains and sources,
    with the devices that drive their gates (a bias), leaving out the pair, the latch side and the clocks."""
    fixed = {"vdd", "vss"} | set(EVALUATION_LEVELS)
    nets, chosen = {"tail"}, []
    changed = True
    while changed:
        changed = False
        gates = {devices[name]["g"] for name in chosen} - fixed
        for name, device in devices.items():
            terminals = {device["d"], device["g"], device["s"]}
            if name in ("M1", "M2") or name in chosen or terminals & LATCH_SIDE:
                continue
            if device["d"] in nets | gates or device["s"] in nets:
                chosen.append(name)
                nets |= terminals - fixed
                changed = True
    return chosen, sorted(nets)


def network_lines(kit, devices, chosen, clock):
    """Instance lines of the tail network with the clock nets tied for one phase."""
    levels = dict(EVALUATION_LEVELS) if clock == "evaluation" else {"clk": "0", "clkb": "vdd"}
    rename = lambda net: {"vss": "0", **levels}.get(net, net)
    return [instance(kit, f"n{name}", devices[name], *(rename(devices[name][t]) for t in ("d", "g", "s", "b"))) for name in chosen]


def read_table(path, columns):
    """Rows of a wrdata file, with every second column (the scale) dropped."""
    rows = read_wrdata(path, 2 * columns, "first order")
    for number, row in enumerate(rows, 1):
        if len(row) != 2 * columns:
            raise LlasizeError(f"first order: {path} row {number} has {len(row)} columns, {2 * columns} expected")
    return [row[1::2] for row in rows]


def switched_node(devices, chosen):
    """The network net that a device channel joins to the tail (the far side of a tail switch), or None."""
    far = set()
    for name in chosen:
        device = devices[name]
        ends = {device["d"], device["s"]}
        if "tail" in ends and len(ends) == 2:
            far |= ends - {"tail", "vss", "vdd"}
    if len(far) > 1:
        raise LlasizeError(f"first order: the tail reaches {', '.join(sorted(far))} through device channels, and the model takes one")
    return far.pop() if far else None


def preamp_tables(kit, corner, devices, vcm, run_dir, step=0.01, network_step=0.02):
    """Pair current and gm against drain and tail voltage, the tail network's current against the tail voltage
    (and the switched node's, where a switch joins the tail to it), and the tail network's reset voltages."""
    vdd = corner.vdd
    run_dir = Path(run_dir)
    chosen, nets = tail_network(devices)
    switched = switched_node(devices, chosen)
    top = vdd + 0.2
    lines = ["Preamp tables", corner_models(kit, corner).rstrip(), f"vvdd vdd 0 {vdd:g}", f"vd d 0 {vdd:g}", f"vs s 0 0",
             f"vg g 0 {vcm:g}", f"vt tail 0 0"]
    if switched:
        lines.append(f"vi {switched} 0 0")
    lines.append(instance(kit, "pair", devices["M1"], "d", "g", "s", "0"))
    lines += network_lines(kit, devices, chosen, "evaluation")
    pair_id, pair_gm, pair_gds = (probe(kit, "pair", devices["M1"], quantity) for quantity in ("id", "gm", "gds"))
    lines += [".control", f"save v(s) v(d) {pair_id} {pair_gm} {pair_gds}", f"dc vs 0 {vcm:g} {step:g} vd 0 {top:g} {step:g}",
              f"wrdata pair.txt v(s) v(d) {pair_id} {pair_gm} {pair_gds}"]
    if switched:
        lines += [f"save v(tail) v({switched}) i(vt) i(vi)", f"dc vt 0 {top:g} {network_step:g} vi 0 {top:g} {network_step:g}",
                  "let itail = 0 - i(vt)", "let iswitched = 0 - i(vi)", f"wrdata tail.txt v(tail) v({switched}) itail iswitched"]
    else:
        lines += ["save v(tail) i(vt)", f"dc vt 0 {top:g} {step:g}", "let itail = 0 - i(vt)", "wrdata tail.txt v(tail) itail"]
    lines += [".endc", ".end"]
    run_deck("\n".join(lines) + "\n", run_dir, kit, name="tables")
    pair = read_table(run_dir / "pair.txt", 5)
    tail = read_table(run_dir / "tail.txt", 4 if switched else 2)
    count_n = round(top / network_step) + 1
    if switched and (len(tail) != count_n * count_n or abs(tail[1][0] - network_step) > network_step / 100):
        raise LlasizeError(f"first order: the tail network table of {run_dir} is not a {count_n} by {count_n} sweep")

    # Check the sweep order, the tail voltage running fastest
    count_s, count_d = round(vcm / step) + 1, round(top / step) + 1
    if len(pair) != count_s * count_d or abs(pair[1][0] - step) > step / 100 or abs(pair[count_s][1] - step) > step / 100:
        raise LlasizeError(f"first order: the pair table of {run_dir} is not a {count_s} by {count_d} sweep")

    # Reset state of the network's inner nodes, with the tail node left out because the pair holds it
    reset = {}
    inner = [net for net in nets if net != "tail"]
    if inner:
        lines = ["Tail network in reset", corner_models(kit, corner).rstrip(), f"vvdd vdd 0 {vdd:g}", "vt tail 0 0"]
        lines += network_lines(kit, devices, chosen, "reset")
        lines += [".control", "op"] + [f'echo "reset_{net} = $&v({net})"' for net in inner] + [".endc", ".end"]
        reset = run_deck("\n".join(lines) + "\n", run_dir, kit, expect=[f"reset_{net}" for net in inner], name="reset")
        reset = {net: reset[f"reset_{net}"] for net in inner}
    return {"pair": pair, "tail": tail, "step": step, "count_s": count_s, "count_d": count_d, "vcm": vcm,
            "chosen": chosen, "nets": nets, "reset": reset, "switched": switched, "network_step": network_step, "count_n": count_n}


def bilinear(rows, width, height, step, x, y, column):
    """Bilinear value of one column of a table swept over x (fastest, width points) and y from zero in equal steps."""
    i = min(max(x / step, 0.0), width - 1.000001)
    j = min(max(y / step, 0.0), height - 1.000001)
    i0, j0 = int(i), int(j)
    fi, fj = i - i0, j - j0
    at = lambda a, b: rows[b * width + a][column]
    return ((1 - fi) * (1 - fj) * at(i0, j0) + fi * (1 - fj) * at(i0 + 1, j0)
            + (1 - fi) * fj * at(i0, j0 + 1) + fi * fj * at(i0 + 1, j0 + 1))


def grid_value(tables, vs, vd, column):
    """Value of a pair table column (2 current, 3 gm, 4 gds) at a tail and drain voltage."""
    return bilinear(tables["pair"], tables["count_s"], tables["count_d"], tables["step"], vs, vd, column)


def network_currents(tables, vt, vi):
    """Currents that the tail network draws from the tail and from the switched node."""
    count, step = tables["count_n"], tables["network_step"]
    return tuple(bilinear(tables["tail"], count, count, step, vt, vi, column) for column in (2, 3))


def tail_current(tables, vt):
    rows = tables["tail"]
    step = rows[1][0] - rows[0][0]
    k = min(max((vt - rows[0][0]) / step, 0.0), len(rows) - 1.000001)
    k0 = int(k)
    return rows[k0][1] + (k - k0) * (rows[k0 + 1][1] - rows[k0][1])


def integrated_gain(tables, c_di, c_tail, di_start, tail_start, di_fire, c_switched=None, switched_start=None, final=None):
    """Preamp gain when Di has fallen to the latch's firing point, from a quasi-static integration.

    Each Di node falls at the pair's current over its capacitance, the tail node moves with twice the pair
    current less the tail network's, and the gain grows by gm over the Di capacitance and decays through the
    pair's output conductance, which takes the Di difference away once the pair enters triode. Where a switch
    joins the tail to a node of its own (a tail capacitor, a current source), that node is a second state.
    final, when given, receives the voltages at the end.
    """
    di, tail, gain, time, switched = di_start, tail_start, 0.0, 0.0, switched_start
    while di > di_fire:
        if time > INTEGRATION_LIMIT_S:
            return None, None
        current = max(grid_value(tables, tail, di, 2), 0.0)
        gm = max(grid_value(tables, tail, di, 3), 0.0)
        gds = max(grid_value(tables, tail, di, 4), 0.0)
        di -= current * INTEGRATION_STEP_S / c_di
        if c_switched is None:
            tail += (2 * current - tail_current(tables, tail)) * INTEGRATION_STEP_S / c_tail
        else:
            from_tail, from_switched = network_currents(tables, tail, switched)
            tail += (2 * current - from_tail) * INTEGRATION_STEP_S / c_tail
            switched -= from_switched * INTEGRATION_STEP_S / c_switched
        gain += (gm - gds * gain) * INTEGRATION_STEP_S / c_di
        time += INTEGRATION_STEP_S
    if final is not None:
        final.update({"di": di, "tail": tail, "switched": switched})
    return gain, time


def latch_fire(kit, corner, devices, run_dir):
    """Di at which the balanced latch starts to regenerate, and its small-signal values there.

    The latch is held balanced (lp tied to ln) while both Di nodes are swept down from vdd. It fires
    where the cross-coupled transconductance gm5 + gm7 first exceeds the conductance gds5 + gds7 + gds9
    that loads each latch node. It takes over from M9 and M10 further down, where that loop gain reaches
    FIRE_LOOP_GAIN (di_takeover), so that its growth rate (gm - g)/C equals the node's own rate g/C.
    """
    vdd = corner.vdd
    lines = ["Balanced latch against Di", corner_models(kit, corner).rstrip(), f"vvdd vdd 0 {vdd:g}", f"vdi di 0 {vdd:g}"]
    lines.append(instance(kit, "tail2", devices["Mtail2"], "ltop", "0", "vdd", "vdd"))
    for name, d, g, s, b in (("M5", "l", "l", "ltop", "vdd"), ("M6", "l", "l", "ltop", "vdd"), ("M7", "l", "l", "0", "0"),
                             ("M8", "l", "l", "0", "0"), ("M9", "l", "di", "0", "0"), ("M10", "l", "di", "0", "0")):
        lines.append(instance(kit, name, devices[name], d, g, s, b))
    quantities = {(name, quantity): probe(kit, name, devices[name], quantity) for name in ("M5", "M7", "M9") for quantity in ("gm", "gds", "id")}
    loop = (f"({quantities['M5', 'gm']} + {quantities['M7', 'gm']})"
            f"/({quantities['M5', 'gds']} + {quantities['M7', 'gds']} + {quantities['M9', 'gds']})")
    lines += [".control", "save v(l) v(ltop) v(di) " + " ".join(quantities.values()), f"dc vdi {vdd:g} 0 -0.002", f"let loop = {loop}"]
    labels = ["di_fire", "l_fire", "ltop_fire", "di_takeover"]

    # Measure only a latch that M9 and M10 hold with Di at vdd
    lines += ["let loop_start = loop[0]", 'echo "loop_start = $&loop_start"', "if loop_start < 1"]
    lines += ["meas dc di_fire find v(di) when loop=1 cross=1", "meas dc l_fire find v(l) when loop=1 cross=1",
              "meas dc ltop_fire find v(ltop) when loop=1 cross=1", f"meas dc di_takeover find v(di) when loop={FIRE_LOOP_GAIN:g} cross=1"]
    for (name, quantity), expression in quantities.items():
        label = f"{name.lower()}_{quantity}_fire"
        lines += [f"let {label}_all = {expression}", f"meas dc {label} find {label}_all when loop=1 cross=1"]
        labels.append(label)
    lines += ["end", ".endc", ".end"]
    values = run_deck("\n".join(lines) + "\n", run_dir, kit, expect=["loop_start"], name=f"latch_{corner.name}")
    if values["loop_start"] >= 1:
        raise LlasizeError(f"first order: the latch's loop gain is {values['loop_start']:.3g} with Di at vdd at {corner.name}, "
                           "so M9 and M10 do not hold the latch in reset")
    missing = [label for label in labels if label not in values]
    if missing:
        raise LlasizeError(f"first order: the latch deck of {corner.name} printed no {', '.join(missing)}")
    return values


def current_mismatch(kit, corner, first, second, bias, run_dir, samples=40, seed=1, name="pair"):
    """Sigma in mV of the drain current difference of a device pair, referred to its gate, at a fixed bias.

    bias gives the drain, gate, source and bulk voltages. Every instance draws its own mismatch, so the
    samples share the bias nodes.
    """
    lines = ["Device pair current mismatch", f".options seed={seed}", corner_models(kit, corner, mismatch=True).rstrip()]
    for terminal in ("d", "g", "s", "b"):
        lines.append(f"v{terminal} {terminal} 0 {bias[terminal]:g}")
    for k in range(samples):
        lines.append(instance(kit, f"a{k}", first, "d", "g", "s", "b"))
        lines.append(instance(kit, f"b{k}", second, "d", "g", "s", "b"))
    labels = [f"dvg{k}" for k in range(samples)]
    lines += [".control", "op"]
    for k in range(samples):
        ida, idb = probe(kit, f"a{k}", first, "id"), probe(kit, f"b{k}", second, "id")
        gma, gmb = probe(kit, f"a{k}", first, "gm"), probe(kit, f"b{k}", second, "gm")
        lines.append(f"let dvg{k} = 2000*({ida} - {idb})/({gma} + {gmb})")
        lines.append(f'echo "dvg{k} = $&dvg{k}"')
    lines += [".endc", ".end"]
    values = run_deck("\n".join(lines) + "\n", run_dir, kit, expect=labels, name=f"{name}_mismatch")
    differences = [values[label] for label in labels]
    mean = sum(differences) / samples
    return math.sqrt(sum((value - mean) ** 2 for value in differences) / (samples - 1))


def tail_start(tables, devices, values, vdd, wiring):
    """Voltages at the clock edge and capacitances, with their wiring, of the tail and of the switched node.

    During reset the pair holds the tail node where its current with the drain at vdd falls to PAIR_CUTOFF_A,
    and the network's inner nodes sit at their reset voltages. Without a switched node the clock edge joins them,
    so they share charge on one lumped node.
    """
    held = 0.0
    for k in range(tables["count_s"]):
        if grid_value(tables, k * tables["step"], vdd, 2) > PAIR_CUTOFF_A:
            held = k * tables["step"]
    capacitance = {net: node_capacitance(net, devices, values, 0.0) + wiring.get(net, 0.0) * 1e-15 for net in tables["nets"]}
    switched = tables["switched"]
    if switched:
        return {"tail": held, switched: tables["reset"][switched]}, {"tail": capacitance["tail"], switched: capacitance[switched]}
    total = sum(capacitance.values())
    charge = capacitance["tail"] * held + sum(capacitance[net] * level for net, level in tables["reset"].items())
    return {"tail": charge / total}, {"tail": total}


def preamp_gain_at_fire(kit, corner, devices, result, fire, run_root, wiring=None):
    """Preamp gain when the latch fires, and the time from the clock edge, at the corner's vcm."""
    wiring = wiring or {}
    vdd = corner.vdd
    tables = preamp_tables(kit, corner, devices, corner.params["vcm"], Path(run_root) / "tables")
    c_di = result.terms["capacitance_ff"]["dip"] * 1e-15 + wiring.get("dip", 0.0) * 1e-15
    starts, capacitances = tail_start(tables, devices, result.operating, vdd, wiring)
    switched = tables["switched"]
    di_start = vdd + result.terms["preamp"]["reset kick on Di V"]
    gain, time = integrated_gain(tables, c_di, capacitances["tail"], di_start, starts["tail"], fire["di_takeover"],
                                 capacitances.get(switched), starts.get(switched))
    if gain is None:
        raise LlasizeError(f"first order: Di does not fall to the latch's takeover point {fire['di_takeover']:.3f} V within "
                           f"{INTEGRATION_LIMIT_S * 1e9:g} ns at {corner.name}, vcm {corner.params['vcm']:g} V")
    if gain <= 0:
        raise LlasizeError(f"first order: the preamp gain when the latch fires is {gain:.3g} at {corner.name}")
    pair_current = c_di * (di_start - fire["di_takeover"]) / time
    state = {"tail start V": starts["tail"], "tail fF": capacitances["tail"] * 1e15, "Di fF": c_di * 1e15,
             "mean pair current uA": pair_current * 1e6, "tail network": " ".join(tables["chosen"])}
    if switched:
        state |= {"switched node": switched, f"{switched} start V": starts[switched], f"{switched} fF": capacitances[switched] * 1e15}
    return gain, time, state


def offset_terms(kit, corner, devices, result, run_root, wiring=None):
    """Input-referred offset of every matched pair at one corner, with its sensitivity and sigma.

    Each sensitivity is the input offset per volt of threshold shift on the first device of the pair,
    referred through the preamp gain when the latch fires. wiring adds a capacitance in fF to named nets.
    """
    run_root = Path(run_root)
    vdd = corner.vdd
    vcm = corner.params["vcm"]
    preamp = result.terms["preamp"]
    fire = latch_fire(kit, corner, devices, run_root / "latch")
    gain, time, preamp_state = preamp_gain_at_fire(kit, corner, devices, result, fire, run_root, wiring)
    gm9 = fire["m9_gm_fire"]

    # Reset devices move the start of integration by their threshold over the clock slope, at the pair's mean current
    pair_current = preamp_state["mean pair current uA"] * 1e-6
    c_di = preamp_state["Di fF"] * 1e-15
    start_shift = pair_current * CLOCK_EDGE_S / (vdd * c_di)

    sensitivity = {
        "M1/M2": 1.0,
        "M3/M4": -start_shift / gain,
        "M5/M6": fire["m5_gm_fire"] / gm9 / gain,
        "M7/M8": -fire["m7_gm_fire"] / gm9 / gain,
        "M9/M10": -1.0 / gain,
    }

    # Each pair's current mismatch at the bias that it has when its term acts
    ltop, node, di = fire["ltop_fire"], fire["l_fire"], fire["di_fire"]
    vth3 = abs(result.operating["M3_vth"])
    biases = {
        "M1/M2": ("M1", "M2", {"d": vdd, "g": vcm, "s": preamp["tail voltage V"], "b": 0.0}),
        "M3/M4": ("M3", "M4", {"d": vdd / 2, "g": vdd - vth3, "s": vdd, "b": vdd}),
        "M5/M6": ("M5", "M6", {"d": node, "g": node, "s": ltop, "b": vdd}),
        "M7/M8": ("M7", "M8", {"d": node, "g": node, "s": 0.0, "b": 0.0}),
        "M9/M10": ("M9", "M10", {"d": node, "g": di, "s": 0.0, "b": 0.0}),
    }
    sigma = {}
    for pair, (first, second, bias) in biases.items():
        label = first.lower()
        sigma[pair] = current_mismatch(kit, corner, devices[first], devices[second], bias, run_root / f"{label}_mismatch", name=label)

    result.terms["latch fire"] = {"Di V": di, "Di at takeover V": fire["di_takeover"], "latch node V": node, "latch tail node V": ltop, "preamp gain": gain,
                                  "time ps": time * 1e12, "gm5/gm9": fire["m5_gm_fire"] / gm9, "gm7/gm9": fire["m7_gm_fire"] / gm9}
    result.terms["preamp state"] = preamp_state
    result.terms["offset sensitivity"] = sensitivity
    result.terms["pair mismatch mv"] = sigma
    result.terms["offset_mv"] = {pair: abs(sensitivity[pair]) * sigma[pair] for pair in sensitivity}
    result.figures["offset_sigma_mv"] = math.sqrt(sum(term**2 for term in result.terms["offset_mv"].values()))


def estimates(sizing_path, spec_path, run_root, corners=None, offset=False, vcm=None, wiring=None):
    spec = load_spec(spec_path)
    kit = load_kit(spec.kit)
    devices = read_devices(sizing_path)
    chosen = [corner for corner in spec.corners if corners is None or corner.name in corners]
    if corners and len(chosen) != len(set(corners)):
        raise LlasizeError(f"corners {', '.join(corners)} are not all in {spec.limits_path}")
    results = []
    for corner in chosen:
        if vcm is not None:
            corner = dataclasses.replace(corner, params={**corner.params, "vcm": vcm})
        print(f"first order: corner {corner.name} at vcm {corner.params['vcm']:g} V", flush=True)
        run_dir = Path(run_root) / f"{corner.name}_vcm{corner.params['vcm']:g}"
        result = estimate(kit, corner, devices, run_dir)
        if offset and corner.process == "tt":
            offset_terms(kit, corner, devices, result, run_dir, wiring)
        results.append(result)
    return results


def report(results):
    lines = ["| Corner | vdd (V) | vcm (V) | Supply current (uA) | Decision time (ns) | Noise (mV) |", "|---|---|---|---|---|---|"]
    for result in results:
        figures = result.figures
        lines.append(f"| {result.corner} | {result.vdd:g} | {result.vcm:g} | {figures['idd_ua']:.1f} | {figures['tdec_ns']:.3f} | {figures['vn_mv']:.2f} |")
    for result in results:
        if "offset_sigma_mv" in result.figures:
            lines.append("")
            lines.append(f"Offset sigma at {result.corner}, vcm {result.vcm:g} V: {result.figures['offset_sigma_mv']:.2f} mV (40 mismatch samples of each device pair)")
    for result in results:
        lines.append("")
        lines.append(f"Terms at {result.corner}:")
        for group, terms in result.terms.items():
            text = ", ".join(f"{name} {value:.3g}" if isinstance(value, (int, float)) else f"{name} {value}" for name, value in terms.items())
            lines.append(f"- {group}: {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.first_order")
    parser.add_argument("--sizing", default="designs/dtc_sky130/sizing.toml")
    parser.add_argument("--spec", default="specs/dtc_sky130.toml")
    parser.add_argument("--corner", action="append")
    parser.add_argument("--run-dir", default="build/first_order")
    parser.add_argument("--offset", action="store_true", help="also give the offset of every matched pair at the typical corner, from 40 mismatch samples of each pair")
    parser.add_argument("--vcm", type=float, help="input common mode in V (default each corner's)")
    arguments = parser.parse_args(argv)
    try:
        results = estimates(arguments.sizing, arguments.spec, arguments.run_dir, arguments.corner, arguments.offset, arguments.vcm)
    except LlasizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
