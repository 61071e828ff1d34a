"""llasize characterise."""

import os
from pathlib import Path

from llasize.characterise import decks, measure, tables
from llasize.characterise.fit import check_complete, fit_line, inverse_root_area
from llasize.characterise.plan import CharacteriseError, load_plan
from llasize.characterise.runner import run_serial, run_tasks


def model_files(kit):
    """Model libraries and OSDI files that the kit's decks load."""
    models = kit["models"]
    files = [models["library"]] + list(models.get("osdi", []))
    if "res" in models:
        files.append(models["res"]["library"])
    return files


def check_model_files(kit):
    missing = [path for path in model_files(kit) if not Path(path).is_file()]
    if missing:
        raise CharacteriseError(f"kit {kit['name']}: model file {missing[0]} is missing"
                                + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))


def gmid_tasks(plan, transistors=None, corners=None):
    return [(transistor, corner, *decks.gmid_task(plan, transistor, corner))
            for transistor in (transistors or plan.transistors) for corner in (corners or plan.corners)]


def mismatch_tasks(plan, transistors=None, geometries=None):
    planned = []
    for transistor in transistors or plan.transistors:
        for position, geometry in enumerate(transistor.geometries, 1):
            if geometries is not None and geometry not in geometries:
                continue
            seed = decks.mismatch_seed(plan, "fit", transistor.model, position)
            planned.append((transistor, geometry, *decks.mismatch_task(plan, transistor, geometry, seed, plan.samples)))
    return planned


def resistor_tasks(plan):
    planned = []
    for resistor in plan.resistors:
        for position, geometry in enumerate(resistor.geometries, 1):
            seed = decks.mismatch_seed(plan, "fit", resistor.model, position)
            planned.append((resistor, geometry, *decks.resistor_task(plan, resistor, geometry, seed, plan.samples)))
    return planned


def run(plan, tasks, root, jobs):
    """Run the decks, on the cluster when there is more than one worker or a scheduler is named."""
    if jobs == 1 and not os.environ.get("LLASIZE_SCHEDULER"):
        return run_serial(tasks, root, plan.kit)
    return run_tasks(tasks, root, plan.kit, jobs)


def pelgrom_rows(plan, transistor, measured):
    """Per-geometry rows and the AVT and A-beta fits of one transistor."""
    what = f"Pelgrom fit of {transistor.model}"
    check_complete(transistor.geometries, measured, what)
    geometries = list(transistor.geometries)
    sigmas = [measured[geometry] for geometry in geometries]
    avt, on_vt, _ = fit_line(geometries, [sigma["sigma_dvt_mv"] for sigma in sigmas], what + " (VT)")
    abeta, on_beta, _ = fit_line(geometries, [sigma["sigma_dbeta_pct"] for sigma in sigmas], what + " (beta)")
    rows = []
    for index, (geometry, sigma) in enumerate(zip(geometries, sigmas)):
        x = inverse_root_area(*geometry)
        rows.append(dict(sigma, w_um=geometry[0], l_um=geometry[1], on_vt_line=on_vt[index], fit_dvt_mv=avt * x,
                         on_beta_line=on_beta[index], fit_dbeta_pct=abeta * x))
    return rows, {"avt_mv_um": avt, "avt_geometries_on_line": sum(on_vt), "abeta_pct_um": abeta,
                  "abeta_geometries_on_line": sum(on_beta)}


def resistor_rows(resistor, measured):
    what = f"Pelgrom fit of {resistor.model}"
    check_complete(resistor.geometries, measured, what)
    geometries = list(resistor.geometries)
    ar, on_line, _ = fit_line(geometries, [measured[geometry]["sigma_dr_pct"] for geometry in geometries], what)
    rows = [dict(measured[geometry], w_um=geometry[0], l_um=geometry[1], on_line=on_line[index],
                 fit_dr_pct=ar * inverse_root_area(*geometry)) for index, geometry in enumerate(geometries)]
    return rows, {"ar_pct_um": ar, "ar_geometries_on_line": sum(on_line)}


def gmid_about(plan, transistor):
    return (f"{transistor.model}, W {plan.gmid_width_um:g} um, VDS = VDD/2 of each corner, magnitudes for a PMOS; "
            f"gm, gds, Cgg and Cdd from AC at {plan.ac_frequency_hz:g} Hz, Cdd with overlap and junction")


def pelgrom_about(plan, transistor):
    return (f"{transistor.model} at {plan.typical.name}, {plan.samples} mismatch pairs per geometry in one deck, "
            f"VDS = VDD/2, VT at 100 nA*W/L, beta from sqrt(ID) between VT + 0.2 V and VT + 0.4 V; "
            f"avt and abeta are the pair difference against 1/sqrt(WL), fitted over the geometries on the line")


def characterise(kit, root=".", out=None, jobs=1, samples=40):
    """Run every deck of the kit and write data/<kit>/."""
    plan = load_plan(kit, root, samples)
    check_model_files(kit)
    name = kit["name"]
    out = Path(out) if out else Path(root, "data", name)
    build = Path(root, "build", "characterise", name)

    # Plan every deck
    gmid = gmid_tasks(plan)
    ron = [(corner, *decks.ron_task(plan, corner)) for corner in plan.corners]
    mismatch = mismatch_tasks(plan)
    resistors = resistor_tasks(plan)
    tasks = [entry[2] for entry in gmid] + [entry[1] for entry in ron] + [entry[2] for entry in mismatch] + [entry[2] for entry in resistors]
    results = run(plan, tasks, build, jobs)
    written = []

    # Write the gm/ID and on-resistance tables
    gmid_tables = {}
    for transistor in plan.transistors:
        rows = []
        for entry_transistor, corner, task, info in gmid:
            if entry_transistor is transistor:
                rows += measure.gmid_rows(plan, transistor, corner, results[task.key], info, task.key)
        gmid_tables[transistor.model] = rows
        written.append(tables.write_table(out / f"gmid_{transistor.short}.csv", name, gmid_about(plan, transistor),
                                          tables.GMID_COLUMNS, rows))
    ron_table = [row for corner, task, info in ron for row in measure.ron_rows(plan, corner, results[task.key], info)]
    for transistor in plan.transistors:
        rows = [row for row in ron_table if row["model"] == transistor.model]
        about = f"{transistor.model}, W {plan.gmid_width_um:g} um, source and body at the rail, |VGS| = VDD, |VDS| = 10 mV"
        written.append(tables.write_table(out / f"ron_{transistor.short}.csv", name, about, tables.RON_COLUMNS, rows))

    # Fit and write the Pelgrom tables
    pelgrom = {}
    for transistor in plan.transistors:
        measured = {}
        for entry_transistor, geometry, task, info in mismatch:
            if entry_transistor is transistor:
                figures = measure.device_figures(results[task.key], info, task.key)
                measured[geometry] = dict(measure.pair_sigmas(figures, task.key), samples=info["samples"], seed=info["seed"])
        rows, coefficients = pelgrom_rows(plan, transistor, measured)
        pelgrom[transistor.model] = (rows, coefficients)
        written.append(tables.write_table(out / f"pelgrom_{transistor.short}.csv", name, pelgrom_about(plan, transistor),
                                          tables.PELGROM_COLUMNS, rows, coefficients))
    for resistor in plan.resistors:
        measured = {geometry: dict(measure.resistor_sigmas(results[task.key], info, task.key), samples=info["samples"], seed=info["seed"])
                    for entry_resistor, geometry, task, info in resistors if entry_resistor is resistor}
        rows, coefficients = resistor_rows(resistor, measured)
        pelgrom[resistor.model] = (rows, coefficients)
        about = (f"{resistor.model} at {plan.typical.name}, {plan.samples} mismatch pairs per geometry at 1 V; "
                 f"ar_pct_um is the pair difference against 1/sqrt(WL), fitted over the geometries on the line")
        written.append(tables.write_table(out / f"pelgrom_{resistor.short}.csv", name, about, tables.RESISTOR_COLUMNS,
                                          rows, coefficients))

    # Draw the plots
    from llasize.characterise.plots import draw_device, draw_resistor
    for transistor in plan.transistors:
        written.append(draw_device(out / f"{transistor.short}.png", transistor, plan.typical.name, gmid_tables[transistor.model],
                                   *pelgrom[transistor.model]))
    for resistor in plan.resistors:
        written.append(draw_resistor(out / f"{resistor.short}.png", resistor, *pelgrom[resistor.model]))

    for path in written:
        print(f"characterise: wrote {path}")
    for model, (rows, coefficients) in pelgrom.items():
        text = ", ".join(f"{key} {value:.4g}" for key, value in coefficients.items())
        print(f"characterise: {model}: {text}")
    return written


def compare_rows(fresh, committed, columns, what):
    """Count of values compared; any difference in the written text fails."""
    if len(fresh) != len(committed):
        raise CharacteriseError(f"{what}: the rerun gives {len(fresh)} rows, the committed table {len(committed)}")
    compared = 0
    for number, (new, old) in enumerate(zip(fresh, committed), 1):
        for column in columns:
            new_text = tables.value_text(column, new[column])
            old_text = tables.value_text(column, old[column])
            if new_text != old_text:
                raise CharacteriseError(f"{what} row {number}: {column} is {new_text} in the rerun, {old_text} in the committed table")
            compared += 1
    return compared


def check(kit, root=".", data=None, jobs=1):
    """Rerun one gm/ID corner and one mismatch geometry and compare them with the committed tables."""
    plan = load_plan(kit, root)
    check_model_files(kit)
    name = kit["name"]
    data = Path(data) if data else Path(root, "data", name)
    transistor = plan.transistors[0]
    corner = plan.typical
    geometry = transistor.geometries[0]

    # Read the committed tables first, so that a missing one fails before any deck runs
    gmid_table = tables.read_table(data / f"gmid_{transistor.short}.csv", tables.GMID_COLUMNS)["rows"]
    pelgrom_table = tables.read_table(data / f"pelgrom_{transistor.short}.csv", tables.PELGROM_COLUMNS)["rows"]

    # Rerun and compare
    (entry,) = gmid_tasks(plan, [transistor], [corner])
    (mismatch_entry,) = mismatch_tasks(plan, [transistor], [geometry])
    results = run(plan, [entry[2], mismatch_entry[2]], Path(root, "build", "characterise-check", name), jobs)
    fresh = measure.gmid_rows(plan, transistor, corner, results[entry[2].key], entry[3], entry[2].key)
    committed = [row for row in gmid_table if row["corner"] == corner.name]
    columns = [column for column in tables.GMID_COLUMNS if column != "corner"]
    count = compare_rows(fresh, committed, columns, f"gmid_{transistor.short}.csv at {corner.name}")

    task, info = mismatch_entry[2], mismatch_entry[3]
    sigmas = measure.pair_sigmas(measure.device_figures(results[task.key], info, task.key), task.key)
    committed = [row for row in pelgrom_table if (row["w_um"], row["l_um"]) == geometry]
    columns = ("samples", "seed", "vt_mean_v", "sigma_vt_device_mv", "sigma_dvt_mv", "sigma_dbeta_pct")
    count += compare_rows([dict(sigmas, samples=info["samples"], seed=info["seed"])], committed, columns,
                          f"pelgrom_{transistor.short}.csv W {geometry[0]:g} L {geometry[1]:g}")
    print(f"characterise check {name}: {count} values of gmid_{transistor.short}.csv at {corner.name} and of "
          f"pelgrom_{transistor.short}.csv W {geometry[0]:g} L {geometry[1]:g} rerun, every one as committed")
    return count
