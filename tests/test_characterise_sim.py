"""Characterisation against ngspice: hand calculations, second simulations, solver and cross-checks."""

import re
import shutil
from pathlib import Path

import pytest

from llasize.characterise import command, decks, measure, tables
from llasize.characterise.crosscheck import TOLERANCE, cross_check, report_line, resistor_cross_check, resistor_report_line
from llasize.characterise.plan import CharacteriseError, load_plan
from llasize.characterise.runner import run_serial, run_tasks
from llasize.kits import load_kit
from llasize.spice import SpiceError, run_deck

ROOT = Path(__file__).resolve().parent.parent
KITS = ["sky130", "sg13g2"]
TRANSISTORS = [(kit, key) for kit in KITS for key in ("nmos", "pmos")]

# Cross-checks that miss by more than 20% and stay in as listed misses (tests/misses.md)
NARROW_MISSES = {("sky130", "nmos"), ("sg13g2", "nmos")}
RESISTOR_MISSES = {"sky130_fd_pr__res_xhigh_po_5p73"}


def kit_plan(root, name):
    return load_plan(load_kit(name), root)


def data_folder(root, name):
    return root / "data" / name


# gm/ID table against the model's operating point

def op_deck(plan, transistor, corner, l, vgs, names):
    sign = 1 if transistor.polarity == "n" else -1
    lines = decks.corner_header(plan, f"Operating point of {transistor.model}", corner.process, corner.temp, corner.res)
    lines += [f"xm1 d g 0 0 {transistor.model} {decks.instance_sizes(plan, plan.gmid_width_um, l)}",
              f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * corner.vdd / 2:g}", ".control", "op"]
    op = plan.op_name.format(instance="xm1", model=transistor.model)
    for name in names:
        lines += [f"let {name} = abs(@{op}[{name}])", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


OP_NAMES = {
    "sky130": {"id": "id", "gm": "gm", "gds": "gds", "cgg": ["cgg", "cgso", "cgdo"], "cdd": ["cdd", "cgdo", "capbd"]},
    "sg13g2": {"id": "ids", "gm": "gm", "gds": "gds", "cgg": ["cgg", "cgsol", "cgdol"], "cdd": ["cdd", "cgdol", "cjd"]},
}


@pytest.mark.parametrize("kit_name, key", TRANSISTORS)
def test_gmid_point_against_the_model_operating_point(in_root, tmp_path, kit_name, key):
    plan = kit_plan(in_root, kit_name)
    transistor, corner = plan.transistor(key), plan.typical
    l, vgs = plan.lengths_um[0], 0.6
    names = OP_NAMES[kit_name]
    wanted = [names["id"], names["gm"], names["gds"]] + names["cgg"] + names["cdd"]
    figures = run_deck(op_deck(plan, transistor, corner, l, vgs, sorted(set(wanted))), tmp_path, plan.kit, expect=sorted(set(wanted)))
    table = tables.read_table(data_folder(in_root, kit_name) / f"gmid_{transistor.short}.csv", tables.GMID_COLUMNS)["rows"]
    (row,) = [r for r in table if r["corner"] == corner.name and r["l_um"] == l and r["vsb_v"] == 0 and r["vgs_v"] == vgs]

    # Compare with the hand calculation from the model's own figures
    width = plan.gmid_width_um
    current, gm, gds = figures[names["id"]], figures[names["gm"]], figures[names["gds"]]
    cgg = sum(figures[name] for name in names["cgg"])
    cdd = sum(figures[name] for name in names["cdd"])
    print(f"{transistor.model} L {l:g} VGS {vgs:g}: table gm/ID {row['gm_id_per_v']:.4g}, ID/W {row['id_w_ua_um']:.4g} uA/um, "
          f"gm/gds {row['gm_gds']:.4g}, Cgg/W {row['cgg_w_ff_um']:.4g}, Cdd/W {row['cdd_w_ff_um']:.4g}; operating point "
          f"{gm / current:.4g}, {current / width * 1e6:.4g}, {gm / gds:.4g}, {cgg / width * 1e15:.4g}, {cdd / width * 1e15:.4g}")
    assert row["gm_id_per_v"] == pytest.approx(gm / current, rel=0.02)
    assert row["id_w_ua_um"] == pytest.approx(current / width * 1e6, rel=0.02)
    assert row["gm_gds"] == pytest.approx(gm / gds, rel=0.02)
    assert row["cgg_w_ff_um"] == pytest.approx(cgg / width * 1e15, rel=0.03)
    # The intrinsic cdd is a few percent of the sum, and BSIM4 prints it with the opposite sense on a PMOS
    assert row["cdd_w_ff_um"] == pytest.approx(cdd / width * 1e15, rel=0.1)
    assert row["ft_ghz"] == pytest.approx(row["gm_id_per_v"] * row["id_w_ua_um"] / (2 * 3.141592653589793 * row["cgg_w_ff_um"]),
                                          rel=1e-4)


@pytest.mark.parametrize("kit_name, key", TRANSISTORS)
def test_on_resistance_against_a_forced_current(in_root, tmp_path, kit_name, key):
    plan = kit_plan(in_root, kit_name)
    transistor = plan.transistor(key)
    corner = plan.corners[1]
    l = plan.ron_lengths_um[0]
    table = tables.read_table(data_folder(in_root, kit_name) / f"ron_{transistor.short}.csv", tables.RON_COLUMNS)["rows"]
    (row,) = [r for r in table if r["corner"] == corner.name and r["l_um"] == l]

    # Force the current that 10 mV would give by the table and read the drain voltage back
    sign = 1 if transistor.polarity == "n" else -1
    current = 0.01 / (row["ron_ohm_um"] / plan.gmid_width_um)
    lines = decks.corner_header(plan, f"Forced current through {transistor.model}", corner.process, corner.temp, corner.res)
    feed = "0 d" if sign > 0 else "d 0"
    lines += [f"xm1 d g 0 0 {transistor.model} {decks.instance_sizes(plan, plan.gmid_width_um, l)}", f"vg g 0 {sign * corner.vdd:g}",
              f"i1 {feed} {current:.6g}", ".control", "op", "let vds = abs(v(d))", "print vds", ".endc", ".end"]
    figures = run_deck("\n".join(lines) + "\n", tmp_path, plan.kit, expect=["vds"])
    print(f"{transistor.model} L {l:g} at {corner.name}: {row['ron_ohm_um']:.4g} ohm um, {current * 1e3:.4g} mA gives {figures['vds'] * 1e3:.4f} mV")
    assert figures["vds"] == pytest.approx(0.01, rel=0.02)


def test_rppd_against_its_sheet_resistance(in_root, tmp_path):
    # rppd needs every OSDI file of the kit in the run folder's .spiceinit
    plan = kit_plan(in_root, "sg13g2")
    library = plan.kit["models"]["res"]["library"]
    text = open(library).read()
    typical = text[text.index(".LIB res_typ"):text.index(".ENDL res_typ")]
    sheet = float(re.search(r"rsh_rppd\s*=\s*([\d.]+)", typical).group(1))
    w, l = 1.0, 10.0
    lines = decks.corner_header(plan, "rppd at 1 V", "tt", 27)
    lines += [f"xr1 a 0 0 rppd w={w:g}u l={l:g}u", "va a 0 1", ".control", "op", "let r = 1 / abs(i(va))", "print r", ".endc", ".end"]
    figures = run_deck("\n".join(lines) + "\n", tmp_path, plan.kit, expect=["r"])
    print(f"rppd W {w:g} L {l:g}: {figures['r']:.1f} ohm against {sheet:g} ohm/sq x L/W = {sheet * l / w:.1f} ohm")
    assert figures["r"] == pytest.approx(sheet * l / w, rel=0.05)


# Solver tolerance against a run ten times tighter, at the narrowest geometry and the hot corner

TIGHTER = {name: value / 10 for name, value in decks.SOLVER_OPTIONS.items()}


@pytest.mark.parametrize("kit_name", KITS)
def test_mismatch_deck_against_a_tighter_solver(in_root, tmp_path, kit_name):
    plan = kit_plan(in_root, kit_name)
    transistor = plan.transistors[0]
    geometry = transistor.geometries[0]
    sigmas = []
    for label, solver in (("default", None), ("tight", TIGHTER)):
        task, info = decks.mismatch_task(plan, transistor, geometry, 1, plan.samples, label=label, solver=solver)
        result = run_serial([task], tmp_path, plan.kit)[task.key]
        sigmas.append(measure.pair_sigmas(measure.device_figures(result, info, task.key), task.key))
    print(f"{transistor.model} W {geometry[0]:g} L {geometry[1]:g}: default {sigmas[0]}, tight {sigmas[1]}")
    for name in ("sigma_dvt_mv", "sigma_dbeta_pct", "vt_mean_v"):
        assert sigmas[0][name] == pytest.approx(sigmas[1][name], rel=0.005)


@pytest.mark.parametrize("kit_name", KITS)
def test_gmid_deck_against_a_tighter_solver(in_root, tmp_path, kit_name):
    plan = kit_plan(in_root, kit_name)
    transistor = plan.transistors[0]
    corner = plan.corners[-1]
    tables_by_solver = []
    for label, solver in (("default", None), ("tight", TIGHTER)):
        task, info = decks.gmid_task(plan, transistor, corner, solver=solver)
        result = run_serial([task], tmp_path / label, plan.kit)[task.key]
        tables_by_solver.append(measure.gmid_rows(plan, transistor, corner, result, info, task.key))
    default, tight = tables_by_solver
    assert len(default) == len(tight)
    worst = max(abs(a[column] / b[column] - 1) for a, b in zip(default, tight)
                for column in ("id_w_ua_um", "gm_id_per_v", "gm_gds", "ft_ghz", "cgg_w_ff_um", "cdd_w_ff_um"))
    print(f"{transistor.model} at {corner.name}: largest relative difference to the tighter solver {worst:.2e}")
    assert worst < 0.005


# Seeds and reruns

def test_mismatch_deck_repeats_and_a_new_seed_draws_anew(in_root, tmp_path):
    plan = kit_plan(in_root, "sg13g2")
    transistor = plan.transistors[0]
    geometry = transistor.geometries[0]
    runs = []
    for label, seed in (("first", 7), ("again", 7), ("other", 8)):
        task, info = decks.mismatch_task(plan, transistor, geometry, seed, 4, label=label)
        result = run_serial([task], tmp_path, plan.kit)[task.key]
        runs.append(measure.device_figures(result, info, task.key))
    assert runs[0] == runs[1]
    assert all(a[0] != b[0] for a, b in zip(runs[0], runs[2]))
    assert len({vt for vt, _ in runs[0]}) == 8


def test_mismatch_deck_holds_every_sample_in_one_deck(in_root):
    # Loading the SKY130 library costs seconds, so one deck holds all the pairs of a geometry
    plan = kit_plan(in_root, "sky130")
    task, _ = decks.mismatch_task(plan, plan.transistors[0], (1.0, 0.15), 5, 40)
    assert task.deck.count(".lib ") == 1
    assert len(re.findall(r"^x\d+ ", task.deck, re.MULTILINE)) == 80
    assert ".options seed=5" in task.deck


def test_tables_cover_every_corner_and_source_body_voltage(in_root):
    # Check ss_cold at its own supply and temperature, and VSB up to VDD/2 of each corner
    for kit_name in KITS:
        plan = kit_plan(in_root, kit_name)
        for transistor in plan.transistors:
            rows = tables.read_table(data_folder(in_root, kit_name) / f"gmid_{transistor.short}.csv", tables.GMID_COLUMNS)["rows"]
            for corner in plan.corners:
                own = [row for row in rows if row["corner"] == corner.name]
                assert {row["l_um"] for row in own} == set(plan.lengths_um)
                assert max(row["vsb_v"] for row in own) == pytest.approx(corner.vdd / 2)
                assert all(row["vds_v"] == pytest.approx(corner.vdd / 2) for row in own)
            ron = tables.read_table(data_folder(in_root, kit_name) / f"ron_{transistor.short}.csv", tables.RON_COLUMNS)["rows"]
            assert {row["corner"] for row in ron} == {corner.name for corner in plan.corners}


# Runner

def test_cluster_gives_the_serial_results(in_root, tmp_path, monkeypatch):
    monkeypatch.delenv("LLASIZE_SCHEDULER", raising=False)
    plan = kit_plan(in_root, "sg13g2")
    tasks = [decks.ron_task(plan, corner)[0] for corner in plan.corners]
    serial = run_serial(tasks, tmp_path / "serial", plan.kit)
    cluster = run_tasks(tasks, tmp_path / "cluster", plan.kit, jobs=2)
    assert cluster == serial


def test_scheduler_named_in_the_environment_runs_the_decks(in_root, tmp_path, monkeypatch):
    from distributed import LocalCluster

    plan = kit_plan(in_root, "sg13g2")
    tasks = [decks.ron_task(plan, corner)[0] for corner in plan.corners]
    serial = run_serial(tasks, tmp_path / "serial", plan.kit)
    with LocalCluster(n_workers=1, threads_per_worker=1, processes=False, dashboard_address=None) as cluster:
        monkeypatch.setenv("LLASIZE_SCHEDULER", cluster.scheduler_address)
        assert command.run(plan, tasks, tmp_path / "named", jobs=1) == serial


def test_cluster_reports_a_failed_deck(in_root, tmp_path, monkeypatch):
    monkeypatch.delenv("LLASIZE_SCHEDULER", raising=False)
    plan = kit_plan(in_root, "sg13g2")
    good = decks.ron_task(plan, plan.typical)[0]
    bad = decks.Task("garbled", good.deck.replace(plan.transistors[0].model, "nosuchmodel"), expect=good.expect)
    with pytest.raises(CharacteriseError, match="1 of 2 decks failed.*garbled"):
        run_tasks([good, bad], tmp_path, plan.kit, jobs=2)


def test_deck_output_that_is_garbled_fails(in_root, tmp_path):
    plan = kit_plan(in_root, "sg13g2")
    task, _ = decks.mismatch_task(plan, plan.transistors[0], plan.transistors[0].geometries[0], 1, 2)
    garbled = decks.Task(task.key, task.deck.replace("wrdata mismatch.txt", "echo 1.0 nan > mismatch.txt\n*"), task.outputs)
    with pytest.raises(SpiceError, match="mismatch.txt"):
        run_serial([garbled], tmp_path, plan.kit)


# Committed tables

@pytest.mark.parametrize("kit_name", KITS)
def test_check_passes_on_the_committed_tables_and_fails_on_a_changed_one(in_root, tmp_path, kit_name):
    kit = load_kit(kit_name)
    assert command.check(kit, in_root, jobs=1) > 100
    copy = tmp_path / "data"
    shutil.copytree(data_folder(in_root, kit_name), copy)
    path = copy / f"pelgrom_{load_plan(kit, in_root).transistors[0].short}.csv"
    lines = path.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.startswith("w_um,")][0]
    fields = lines[header + 1].split(",")
    fields[6] = f"{float(fields[6]) * 1.001:.6g}"
    lines[header + 1] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CharacteriseError, match="sigma_dvt_mv"):
        command.check(kit, in_root, data=copy, jobs=1)
    with pytest.raises(CharacteriseError, match="does not exist"):
        command.check(kit, in_root, data=tmp_path / "nothing", jobs=1)


# Cross-checks on seeds the fit did not use

def cross_case(kit_name, key, kind):
    marks = []
    if kind == "narrow" and (kit_name, key) in NARROW_MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason="listed miss: two independent 40-sample sigmas of the narrow pair "
                                                            "differ by more than 20% (tests/misses.md)"))
    return pytest.param(kit_name, key, kind, marks=marks, id=f"{kit_name}-{key}-{kind}")


@pytest.mark.parametrize("kit_name, key, kind", [cross_case(k, t, kind) for k, t in TRANSISTORS for kind in ("wide", "narrow")])
def test_pair_sigma_against_a_direct_run(in_root, tmp_path, kit_name, key, kind):
    plan = kit_plan(in_root, kit_name)
    check = cross_check(plan, data_folder(in_root, kit_name), key, kind, tmp_path)
    print(report_line(check))
    assert abs(check["ratio"] - 1) <= TOLERANCE


def resistor_cases():
    for kit_name in KITS:
        for resistor in load_plan(load_kit(kit_name), ROOT).resistors:
            marks = [pytest.mark.xfail(strict=True, reason="listed miss: 40-sample spread (tests/misses.md)")] \
                if resistor.model in RESISTOR_MISSES else []
            yield pytest.param(kit_name, resistor.model, marks=marks, id=resistor.short)


@pytest.mark.parametrize("kit_name, model", list(resistor_cases()))
def test_resistor_sigma_against_a_direct_run(in_root, tmp_path, kit_name, model):
    plan = kit_plan(in_root, kit_name)
    check = resistor_cross_check(plan, data_folder(in_root, kit_name), model, tmp_path)
    print(resistor_report_line(check))
    assert abs(check["ratio"] - 1) <= TOLERANCE
