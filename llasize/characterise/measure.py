"""Figures from the characterisation decks."""

import math
import statistics

from llasize.characterise.plan import CharacteriseError

VT_CURRENT_PER_SQUARE = 100e-9
TABLE_FLOOR_PER_SQUARE = 1e-9
BETA_WINDOW_V = (0.2, 0.4)
MIN_BETA_POINTS = 10


def rows_of(result, name, count, key):
    """Data rows of one file, exactly count of them."""
    rows = result["data"].get(name)
    if rows is None:
        raise CharacteriseError(f"deck {key} wrote no {name}")
    if len(rows) != count:
        raise CharacteriseError(f"deck {key}: {name} holds {len(rows)} rows, {count} expected")
    return rows


def check_scale(rows, points, sign, key, name):
    for row, point in zip(rows, points):
        if abs(row[0] - sign * point) > 1e-6:
            raise CharacteriseError(f"deck {key}: {name} row at {row[0]:g} V, {sign * point:g} V expected")


def gmid_rows(plan, transistor, corner, result, info, key):
    """Table rows of one gm/ID deck: corner, L, VSB, VDS, VGS, ID/W, gm/ID, gm/gds, fT, Cgg/W and Cdd/W."""
    points, sign, instances = info["points"], info["sign"], info["instances"]
    count = len(instances)
    dc = rows_of(result, "gmid_dc.txt", len(points), key)
    gate = rows_of(result, "gmid_gate.txt", len(points), key)
    drain = rows_of(result, "gmid_drain.txt", len(points), key)
    check_scale(dc, points, sign, key, "gmid_dc.txt")
    for name, rows in (("gmid_dc.txt", dc), ("gmid_gate.txt", gate), ("gmid_drain.txt", drain)):
        columns = 1 + count if name == "gmid_dc.txt" else 1 + 4 * count
        if any(len(row) != columns for row in rows):
            raise CharacteriseError(f"deck {key}: {name} rows do not all have {columns} columns")
    omega = 2 * math.pi * plan.ac_frequency_hz
    width = plan.gmid_width_um

    table = []
    for index, (l, vsb) in enumerate(instances):
        for point, dc_row, gate_row, drain_row in zip(points, dc, gate, drain):
            # Take currents into the device, so that every figure is positive for both polarities
            current = -sign * dc_row[1 + index]

            # Leave out the points below 1 nA*W/L, where junction leakage and round-off set the figures
            if current < TABLE_FLOOR_PER_SQUARE * width / l:
                continue
            # Read the gate current's imaginary part and the drain current, each after its own excitation
            cgg = -gate_row[2 + 4 * index] / omega
            gm = -gate_row[3 + 4 * index]
            gds = -drain_row[3 + 4 * index]
            cdd = -drain_row[4 + 4 * index] / omega
            where = f"deck {key}: L {l:g} VSB {vsb:g} VGS {point:g}"
            if current <= 0 or gm <= 0 or gds <= 0 or cgg <= 0 or cdd <= 0:
                raise CharacteriseError(f"{where}: ID {current:.3g} A, gm {gm:.3g} S, gds {gds:.3g} S, Cgg {cgg:.3g} F "
                                        f"and Cdd {cdd:.3g} F must all be above zero")
            table.append({
                "corner": corner.name, "l_um": l, "vsb_v": vsb, "vds_v": info["vds"], "vgs_v": point,
                "id_w_ua_um": current / width * 1e6, "gm_id_per_v": gm / current, "gm_gds": gm / gds,
                "ft_ghz": gm / (2 * math.pi * cgg) / 1e9, "cgg_w_ff_um": cgg / width * 1e15, "cdd_w_ff_um": cdd / width * 1e15,
            })
    return table


def ron_rows(plan, corner, result, info):
    """On-resistance times width of every transistor and length at one corner."""
    table = []
    for transistor, l, name in info["devices"]:
        current = result["figures"][f"id_{name}"]
        if current <= 0:
            raise CharacteriseError(f"on-resistance deck at {corner.name}: {transistor.model} L {l:g} draws {current:.3g} A")
        table.append({
            "model": transistor.model, "corner": corner.name, "l_um": l, "vgs_v": corner.vdd, "vds_v": info["vds"],
            "ron_ohm_um": info["vds"] / current * plan.gmid_width_um,
        })
    return table


def threshold(vgs, current, target):
    """VGS where the current first rises through target, interpolated in log(ID)."""
    for index in range(1, len(vgs)):
        low, high = current[index - 1], current[index]
        if low < target <= high:
            if low <= 0:
                return vgs[index]
            fraction = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])
    return None


def beta_slope(vgs, current, vt):
    """Least-squares slope of sqrt(ID) against VGS between VT + 0.2 V and VT + 0.4 V."""
    window = [(v, math.sqrt(i)) for v, i in zip(vgs, current) if vt + BETA_WINDOW_V[0] <= v <= vt + BETA_WINDOW_V[1] and i > 0]
    if len(window) < MIN_BETA_POINTS:
        return None
    mean_v = sum(v for v, _ in window) / len(window)
    mean_s = sum(s for _, s in window) / len(window)
    return sum((v - mean_v) * (s - mean_s) for v, s in window) / sum((v - mean_v) ** 2 for v, _ in window)


def device_figures(result, info, key):
    """VT and beta of every device of one mismatch deck."""
    points, sign = info["points"], info["sign"]
    w, l = info["geometry"]
    rows = rows_of(result, "mismatch.txt", len(points), key)
    check_scale(rows, points, sign, key, "mismatch.txt")
    target = VT_CURRENT_PER_SQUARE * w / l
    devices = len(rows[0]) - 1
    figures = []
    for index in range(devices):
        current = [-sign * row[1 + index] for row in rows]
        vt = threshold(points, current, target)
        if vt is None:
            raise CharacteriseError(f"deck {key}: device {index + 1} never reaches {target:.3g} A")
        slope = beta_slope(points, current, vt)
        if slope is None or slope <= 0:
            raise CharacteriseError(f"deck {key}: device {index + 1} has too few points above VT {vt:.3f} V for beta")
        figures.append((vt, 2 * slope * slope))
    return figures


def pair_sigmas(figures, key):
    """Sigma of the pair difference in VT (mV), per device VT (mV) and in beta (percent of the mean)."""
    if len(figures) < 4 or len(figures) % 2:
        raise CharacteriseError(f"deck {key}: {len(figures)} devices do not make at least two pairs")
    delta_vt = [(figures[k][0] - figures[k + 1][0]) * 1e3 for k in range(0, len(figures), 2)]
    delta_beta = [200 * (figures[k][1] - figures[k + 1][1]) / (figures[k][1] + figures[k + 1][1]) for k in range(0, len(figures), 2)]
    return {
        "sigma_dvt_mv": statistics.stdev(delta_vt),
        "sigma_vt_device_mv": statistics.stdev([vt * 1e3 for vt, _ in figures]),
        "sigma_dbeta_pct": statistics.stdev(delta_beta),
        "vt_mean_v": statistics.fmean(vt for vt, _ in figures),
    }


def pair_vgs_sigma(result, info, key):
    """Sigma of the VGS difference of the diode-connected pairs, in mV."""
    rows = rows_of(result, "pair.txt", 1, key)
    voltages = [abs(value) for value in rows[0][1:]]
    if len(voltages) != 2 * info["samples"]:
        raise CharacteriseError(f"deck {key}: {len(voltages)} voltages, {2 * info['samples']} expected")
    return statistics.stdev((voltages[k] - voltages[k + 1]) * 1e3 for k in range(0, len(voltages), 2))


def resistor_sigmas(result, info, key):
    """Mean resistance and sigma of the pair difference in percent of the mean, at 1 V."""
    rows = rows_of(result, "resistor.txt", 1, key)
    currents = [abs(value) for value in rows[0][1:]]
    if len(currents) != 2 * info["samples"] or min(currents) <= 0:
        raise CharacteriseError(f"deck {key}: {len(currents)} currents, {2 * info['samples']} above zero expected")
    resistances = [1 / current for current in currents]
    delta = [200 * (resistances[k] - resistances[k + 1]) / (resistances[k] + resistances[k + 1]) for k in range(0, len(resistances), 2)]
    return {"r_ohm": statistics.fmean(resistances), "sigma_dr_pct": statistics.stdev(delta)}
