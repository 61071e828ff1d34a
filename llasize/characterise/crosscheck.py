"""Cross-check of the Pelgrom tables against direct pair runs."""

import argparse
import math
import sys
from pathlib import Path

from llasize import LlasizeError
from llasize.characterise import decks, measure, tables
from llasize.characterise.fit import sigma_at
from llasize.characterise.plan import CharacteriseError, load_plan
from llasize.characterise.runner import run_serial
from llasize.kits import load_kit

BIAS_GM_ID = 10.0
TOLERANCE = 0.2
POSITIONS = {"wide": 98, "narrow": 99}


def bias_point(gmid_rows, corner, l, gm_id):
    """ID/W (uA/um) where gm/ID falls through gm_id above the weak-inversion peak, at VSB 0."""
    rows = sorted((row for row in gmid_rows if row["corner"] == corner and row["l_um"] == l and row["vsb_v"] == 0),
                  key=lambda row: row["vgs_v"])
    if not rows:
        raise CharacteriseError(f"the gm/ID table has no rows at {corner}, L {l:g}, VSB 0")
    peak = max(range(len(rows)), key=lambda index: (rows[index]["gm_id_per_v"], -index))
    for before, after in zip(rows[peak:], rows[peak + 1:]):
        if before["gm_id_per_v"] >= gm_id > after["gm_id_per_v"]:
            fraction = (before["gm_id_per_v"] - gm_id) / (before["gm_id_per_v"] - after["gm_id_per_v"])
            return math.exp(math.log(before["id_w_ua_um"]) + fraction * (math.log(after["id_w_ua_um"]) - math.log(before["id_w_ua_um"])))
    raise CharacteriseError(f"gm/ID never falls through {gm_id:g} at {corner}, L {l:g}")


def predicted_sigma(sigma_dvt_mv, sigma_dbeta_pct, gm_id):
    """sigma(dVGS) in mV of a pair from its VT and beta sigmas at one gm/ID."""
    return math.hypot(sigma_dvt_mv, sigma_dbeta_pct / 100 / gm_id * 1e3)


def cross_check(plan, data, transistor_key, kind, root, samples=None, gm_id=BIAS_GM_ID):
    """Predicted and directly measured sigma(dVGS) of one pair, on seeds that the fit did not use.

    The wide pair is predicted from the Pelgrom table as the sizer reads it, the narrow one from its own row.
    """
    transistor = plan.transistor(transistor_key)
    samples = samples or plan.samples
    geometry = {"wide": transistor.cross_wide, "narrow": transistor.cross_narrow}[kind]
    w, l = geometry
    gmid_table = tables.read_table(Path(data) / f"gmid_{transistor.short}.csv", tables.GMID_COLUMNS)["rows"]
    pelgrom = tables.read_table(Path(data) / f"pelgrom_{transistor.short}.csv", tables.PELGROM_COLUMNS)

    # Read the sigmas
    if kind == "wide":
        sigma_dvt, vt_source = sigma_at(pelgrom, w, l, "dvt")
        sigma_dbeta, beta_source = sigma_at(pelgrom, w, l, "dbeta")
    else:
        own = [row for row in pelgrom["rows"] if (row["w_um"], row["l_um"]) == geometry]
        if not own:
            raise CharacteriseError(f"the Pelgrom table of {transistor.model} has no row W {w:g} L {l:g}")
        sigma_dvt, sigma_dbeta = own[0]["sigma_dvt_mv"], own[0]["sigma_dbeta_pct"]
        vt_source = beta_source = "own row"

    # Predict, then run the pairs on new seeds
    current_density = bias_point(gmid_table, plan.typical.name, l, gm_id)
    current = current_density * w * 1e-6
    predicted = predicted_sigma(sigma_dvt, sigma_dbeta, gm_id)
    seed = decks.mismatch_seed(plan, "cross", transistor.model, POSITIONS[kind])
    task, info = decks.pair_task(plan, transistor, geometry, current, seed, samples)
    result = run_serial([task], Path(root), plan.kit)[task.key]
    measured = measure.pair_vgs_sigma(result, info, task.key)
    return {
        "model": transistor.model, "kind": kind, "w_um": w, "l_um": l, "current_a": current, "seed": seed, "samples": samples,
        "sigma_dvt_mv": sigma_dvt, "vt_source": vt_source, "sigma_dbeta_pct": sigma_dbeta, "beta_source": beta_source,
        "predicted_mv": predicted, "measured_mv": measured, "ratio": measured / predicted, "gm_id": gm_id,
    }


def resistor_cross_check(plan, data, model, root, samples=None):
    """sigma(dR/R) of one resistor geometry outside the fit, from AR and from a direct run on new seeds."""
    resistor = plan.resistor(model)
    samples = samples or plan.samples
    w, l = resistor.cross
    table = tables.read_table(Path(data) / f"pelgrom_{resistor.short}.csv", tables.RESISTOR_COLUMNS)
    if "ar_pct_um" not in table["coefficients"]:
        raise CharacteriseError(f"the Pelgrom table of {resistor.model} has no ar_pct_um")
    predicted = table["coefficients"]["ar_pct_um"] / math.sqrt(w * l)
    seed = decks.mismatch_seed(plan, "cross", resistor.model, POSITIONS["wide"])
    task, info = decks.resistor_task(plan, resistor, resistor.cross, seed, samples, label="cross")
    result = run_serial([task], Path(root), plan.kit)[task.key]
    measured = measure.resistor_sigmas(result, info, task.key)["sigma_dr_pct"]
    return {"model": resistor.model, "w_um": w, "l_um": l, "seed": seed, "samples": samples, "predicted_pct": predicted,
            "measured_pct": measured, "ratio": measured / predicted}


def resistor_report_line(check):
    return (f"{check['model']} W {check['w_um']:g} L {check['l_um']:g}: predicted {check['predicted_pct']:.3f} % from AR, "
            f"measured {check['measured_pct']:.3f} % over {check['samples']} pairs with seed {check['seed']}, ratio {check['ratio']:.3f}")


def report_line(check):
    return (f"{check['model']} {check['kind']} pair W {check['w_um']:g} L {check['l_um']:g} at {check['current_a'] * 1e6:.3g} uA "
            f"(gm/ID {check['gm_id']:g}): predicted {check['predicted_mv']:.3f} mV from sigma(dVT) {check['sigma_dvt_mv']:.3f} mV "
            f"({check['vt_source']}) and sigma(dbeta) {check['sigma_dbeta_pct']:.3f} % ({check['beta_source']}), "
            f"measured {check['measured_mv']:.3f} mV over {check['samples']} pairs with seed {check['seed']}, "
            f"ratio {check['ratio']:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.characterise.crosscheck",
                                     description="sigma(dVGS) of one wide and one narrow pair per transistor and sigma(dR/R) of one resistor geometry each, predicted and measured")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--data", help="table folder (default data/KIT)")
    parser.add_argument("--gm-id", type=float, default=BIAS_GM_ID, help=f"bias of the pairs as gm/ID in 1/V (default {BIAS_GM_ID:g})")
    args = parser.parse_args(argv)
    try:
        kit = load_kit(args.kit)
        plan = load_plan(kit, ".")
        data = Path(args.data) if args.data else Path("data", args.kit)
        folder = Path("build", "characterise-cross", args.kit)
        checks = [(cross_check(plan, data, transistor.key, kind, folder, gm_id=args.gm_id), report_line)
                  for transistor in plan.transistors for kind in POSITIONS]
        checks += [(resistor_cross_check(plan, data, resistor.model, folder), resistor_report_line) for resistor in plan.resistors]
        failed = 0
        for check, line in checks:
            within = abs(check["ratio"] - 1) <= TOLERANCE
            failed += not within
            print(("within 20%: " if within else "OFF BY MORE THAN 20%: ") + line(check), flush=True)
    except LlasizeError as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
