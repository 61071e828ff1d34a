"""Characterisation: plan, measurement, fit and tables without ngspice."""

import math
import random

import pytest

from llasize.characterise import command, decks, measure, tables
from llasize.characterise.crosscheck import bias_point, predicted_sigma
from llasize.characterise.fit import fit_line, inverse_root_area, nearest_geometry, sigma_at
from llasize.characterise.plan import CharacteriseError, load_plan, locked_corners
from llasize.cli import main
from llasize.kits import KitError, load_kit

# Sigmas of the pair difference on one line of 6 mV um, and two narrow devices twice above it
LINE = 6.0
GEOMETRIES = [(4.0, 0.15), (3.0, 0.35), (6.0, 0.35), (5.0, 1.0), (10.0, 2.0), (0.42, 0.15), (1.0, 0.15)]
SIGMAS = [LINE * inverse_root_area(w, l) * factor for (w, l), factor in zip(GEOMETRIES, [1.05, 0.95, 1.02, 0.97, 1.0, 2.1, 1.9])]


@pytest.fixture
def plan(in_root):
    return load_plan(load_kit("sky130"), in_root)


# Kits and model files

def test_nokit_is_refused(in_root, capsys):
    with pytest.raises(KitError, match="nokit"):
        load_kit("nokit")
    assert main(["characterise", "--kit", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err


def test_missing_model_file_fails_before_any_deck(in_root, tmp_path):
    kit = load_kit("sg13g2")
    kit["models"] = dict(kit["models"], osdi=kit["models"]["osdi"][:-1] + [str(tmp_path / "mosvar.osdi")])
    with pytest.raises(CharacteriseError, match="mosvar.osdi is missing"):
        command.characterise(kit, in_root, tmp_path / "data", jobs=1)
    assert not (tmp_path / "data").exists()


def test_plan_reads_every_locked_corner(plan):
    assert [corner.name for corner in plan.corners] == ["tt", "ss_cold", "ff_hot"]
    assert [(corner.process, corner.vdd, corner.temp) for corner in plan.corners] == [("tt", 1.8, 27), ("ss", 1.62, -40), ("ff", 1.98, 125)]
    assert plan.typical.name == "tt"


def test_corner_that_differs_between_limits_files_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    for block, vdd in (("dtc", 1.8), ("ladder", 1.7)):
        (tmp_path / "signoff" / f"{block}_sky130.limits.toml").write_text(
            f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = {vdd}\ntemp = 27\n')
    with pytest.raises(CharacteriseError, match="corner tt differs"):
        locked_corners("sky130", tmp_path)


def test_no_limits_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no locked limits file"):
        locked_corners("sky130", tmp_path)


def test_plan_with_too_few_geometries_fails(in_root):
    kit = load_kit("sky130")
    kit["characterise"]["transistors"]["nmos"]["geometries"] = [[1.0, 0.15], [2.0, 0.15], [4.0, 0.15]]
    with pytest.raises(CharacteriseError, match="at least 6"):
        load_plan(kit, in_root)


def test_seeds_differ_between_fit_and_cross_check(plan):
    nmos = plan.transistors[0].model
    fit = {decks.mismatch_seed(plan, "fit", nmos, position) for position in range(1, 9)}
    cross = {decks.mismatch_seed(plan, "cross", nmos, position) for position in (98, 99)}
    assert len(fit) == 8 and not fit & cross
    assert decks.mismatch_seed(plan, "fit", nmos, 1) == decks.mismatch_seed(plan, "fit", nmos, 1)


# Pelgrom fit

def test_fit_leaves_the_narrow_devices_off_the_line():
    slope, on_line, deviations = fit_line(GEOMETRIES, SIGMAS, "case")
    assert on_line == [True] * 5 + [False, False]
    assert slope == pytest.approx(LINE, rel=0.03)
    assert deviations[5] > 0.7


def test_fit_over_every_geometry_would_be_set_by_the_narrow_ones():
    # The review's case: a fit through the origin over all three nfet geometries gives about 7.4 mV um
    geometries = [(6.0, 0.35), (4.0, 0.15), (1.0, 0.15)]
    per_device = [2.66, 4.98, 22.1]
    points = [(inverse_root_area(w, l), sigma) for (w, l), sigma in zip(geometries, per_device)]
    assert sum(x * y for x, y in points) / sum(x * x for x, _ in points) == pytest.approx(7.4, abs=0.05)


def test_fit_gives_the_same_line_in_both_orders():
    forward = fit_line(GEOMETRIES, SIGMAS, "case")
    backward = fit_line(GEOMETRIES[::-1], SIGMAS[::-1], "case")
    assert backward[0] == pytest.approx(forward[0], rel=1e-12)
    assert backward[1] == forward[1][::-1]


@pytest.mark.parametrize("factor, on", [(1.19, True), (1.21, False), (0.81, True), (0.79, False)])
def test_geometry_just_inside_and_just_past_the_line_tolerance(factor, on):
    geometries = [(1.0, 1.0), (2.0, 1.0), (4.0, 1.0), (8.0, 1.0), (16.0, 1.0)]
    sigmas = [LINE * inverse_root_area(w, l) for w, l in geometries[:4]] + [LINE * inverse_root_area(16.0, 1.0) * factor]
    slope, on_line, _ = fit_line(geometries, sigmas, "case")
    assert on_line == [True] * 4 + [on]
    if not on:
        assert slope == pytest.approx(LINE, rel=1e-12)


def test_of_two_lines_of_one_size_the_tighter_is_taken_in_both_orders():
    # Four geometries on 6 mV um with 1% scatter and four on 9 mV um with 10% scatter
    geometries = [(1.0, 0.15 * k) for k in range(1, 9)]
    tight = [6.0 * (1 + 0.01 * (-1) ** k) for k in range(4)]
    loose = [9.0 * (1 + 0.1 * (-1) ** k) for k in range(4)]
    sigmas = [a * inverse_root_area(*g) for a, g in zip(tight + loose, geometries)]
    for order in (list(range(8)), list(range(8))[::-1]):
        slope, on_line, _ = fit_line([geometries[i] for i in order], [sigmas[i] for i in order], "case")
        assert slope == pytest.approx(6.0, rel=0.01)
        assert sum(on_line[order.index(i)] for i in range(4)) == 4


def test_no_line_leaves_every_geometry_off():
    geometries = [(1.0, 0.15 * k) for k in range(1, 7)]
    sigmas = [a * inverse_root_area(*g) for a, g in zip([1, 2, 4, 8, 16, 32], geometries)]
    slope, on_line, _ = fit_line(geometries, sigmas, "case")
    assert on_line == [False] * 6
    points = [(inverse_root_area(*g), s) for g, s in zip(geometries, sigmas)]
    assert slope == pytest.approx(sum(x * y for x, y in points) / sum(x * x for x, _ in points))


@pytest.mark.parametrize("bad", [0.0, -1.0, float("nan"), None])
def test_fit_refuses_a_missing_or_garbled_sigma(bad):
    with pytest.raises(CharacteriseError, match="positive number"):
        fit_line(GEOMETRIES, SIGMAS[:-1] + [bad], "case")


def test_fit_with_a_geometry_removed_fails(plan):
    transistor = plan.transistors[0]
    measured = {geometry: {"sigma_dvt_mv": 5.0 * inverse_root_area(*geometry), "sigma_dbeta_pct": 0.5 * inverse_root_area(*geometry),
                           "sigma_vt_device_mv": 1.0, "vt_mean_v": 0.5, "samples": 40, "seed": 1} for geometry in transistor.geometries}
    rows, coefficients = command.pelgrom_rows(plan, transistor, measured)
    assert coefficients["avt_mv_um"] == pytest.approx(5.0)
    assert coefficients["avt_geometries_on_line"] == len(transistor.geometries)
    del measured[transistor.geometries[2]]
    with pytest.raises(CharacteriseError, match="no measurement of geometry W 4 L 0.15"):
        command.pelgrom_rows(plan, transistor, measured)


def test_nearest_geometry_in_both_orders():
    rows = [{"w_um": 1.0, "l_um": 0.15}, {"w_um": 4.0, "l_um": 0.15}, {"w_um": 6.0, "l_um": 0.35}]
    assert nearest_geometry(rows, 1.2, 0.15) is rows[0]
    assert nearest_geometry(rows[::-1], 1.2, 0.15) is rows[0]
    assert nearest_geometry(rows, 5.0, 0.3) is rows[2]
    assert nearest_geometry(rows[::-1], 5.0, 0.3) is rows[2]


def test_sizer_reads_the_nearest_geometry_where_it_lies_off_the_line():
    table = {"coefficients": {"avt_mv_um": 6.0, "abeta_pct_um": 0.5}, "rows": [
        {"w_um": 1.0, "l_um": 0.15, "sigma_dvt_mv": 30.0, "on_vt_line": False, "sigma_dbeta_pct": 1.3, "on_beta_line": True},
        {"w_um": 6.0, "l_um": 0.35, "sigma_dvt_mv": 4.1, "on_vt_line": True, "sigma_dbeta_pct": 0.9, "on_beta_line": False},
    ]}
    assert sigma_at(table, 1.1, 0.15, "dvt") == (30.0, "geometry W 1 L 0.15")
    sigma, source = sigma_at(table, 1.1, 0.15, "dbeta")
    assert source == "fit" and sigma == pytest.approx(0.5 / math.sqrt(1.1 * 0.15))
    sigma, source = sigma_at(table, 8.0, 0.5, "dvt")
    assert source == "fit" and sigma == pytest.approx(3.0)
    assert sigma_at(table, 8.0, 0.5, "dbeta") == (0.9, "geometry W 6 L 0.35")


# VT and beta of one device

def square_law(vgs, vt, beta, slope_factor=1.4):
    """Drain current of a square-law device with an exponential tail below VT + 0.1 V."""
    join = vt + 0.1
    if vgs >= join:
        return beta / 2 * (vgs - vt) ** 2
    return beta / 2 * 0.01 * math.exp((vgs - join) / (slope_factor * 0.02585))


def test_threshold_and_beta_of_a_square_law_device():
    vgs = [round(0.005 * k, 6) for k in range(361)]
    current = [square_law(v, 0.5, 2e-4) for v in vgs]
    vt = measure.threshold(vgs, current, 1e-7)
    assert current[0] < 1e-7 < current[-1]
    assert square_law(vt, 0.5, 2e-4) == pytest.approx(1e-7, rel=1e-3)
    assert 2 * measure.beta_slope(vgs, current, 0.5) ** 2 == pytest.approx(2e-4, rel=1e-9)


def test_threshold_that_is_never_reached_is_none():
    assert measure.threshold([0.0, 0.1, 0.2], [1e-12, 1e-11, 1e-10], 1e-7) is None


def mismatch_result(plan, transistor, pairs):
    """Fake result of a mismatch deck from (VT, beta) per device."""
    sign = 1 if transistor.polarity == "n" else -1
    points = decks.grid(plan.kit["vdd"], plan.mismatch_vgs_step_v)
    rows = [[sign * v] + [-sign * square_law(v, vt, beta) for vt, beta in pairs] for v in points]
    return {"data": {"mismatch.txt": rows}, "figures": {}}, {"points": points, "sign": sign, "geometry": (1.0, 1.0)}


def crossing(vt, beta, target):
    """Gate voltage where the square-law device carries target, by bisection."""
    low, high = 0.0, 1.8
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if square_law(middle, vt, beta) < target else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("index", [0, 1])
def test_pair_sigmas_of_known_devices_for_both_polarities(plan, index):
    transistor = plan.transistors[index]
    devices = [(0.50, 2.00e-4), (0.51, 2.02e-4), (0.52, 1.98e-4), (0.50, 2.00e-4), (0.49, 2.00e-4), (0.51, 2.00e-4)]
    result, info = mismatch_result(plan, transistor, devices)
    figures = measure.device_figures(result, info, "case")
    expected_vt = [crossing(vt, beta, 1e-7) for vt, beta in devices]
    assert [vt for vt, _ in figures] == pytest.approx(expected_vt, abs=2e-5)
    assert [beta for _, beta in figures] == pytest.approx([beta for _, beta in devices], rel=1e-6)
    sigmas = measure.pair_sigmas(figures, "case")
    delta_vt = [1e3 * (expected_vt[k] - expected_vt[k + 1]) for k in (0, 2, 4)]
    mean = sum(delta_vt) / 3
    assert sigmas["sigma_dvt_mv"] == pytest.approx(math.sqrt(sum((d - mean) ** 2 for d in delta_vt) / 2), rel=1e-3)
    delta_beta = [200 * (2.00 - 2.02) / 4.02, 200 * (1.98 - 2.00) / 3.98, 0.0]
    mean = sum(delta_beta) / 3
    assert sigmas["sigma_dbeta_pct"] == pytest.approx(math.sqrt(sum((d - mean) ** 2 for d in delta_beta) / 2), rel=1e-5)


def test_mismatch_output_with_a_row_missing_fails(plan):
    result, info = mismatch_result(plan, plan.transistors[0], [(0.5, 2e-4), (0.5, 2e-4)] * 2)
    del result["data"]["mismatch.txt"][100]
    with pytest.raises(CharacteriseError, match="rows, 361 expected"):
        measure.device_figures(result, info, "case")


def test_mismatch_output_on_the_wrong_gate_voltages_fails(plan):
    result, info = mismatch_result(plan, plan.transistors[0], [(0.5, 2e-4), (0.5, 2e-4)] * 2)
    result["data"]["mismatch.txt"][5][0] += 0.001
    with pytest.raises(CharacteriseError, match="row at"):
        measure.device_figures(result, info, "case")


# gm/ID rows

def gmid_result(plan, transistor, corner, gm, cgg, gds, cdd, current):
    """Fake result of a gm/ID deck with the same figures at every point."""
    task, info = decks.gmid_task(plan, transistor, corner)
    sign, count, omega = info["sign"], len(info["instances"]), 2 * math.pi * plan.ac_frequency_hz
    dc = [[sign * v] + [-sign * current] * count for v in info["points"]]
    gate = [[plan.ac_frequency_hz] + [0.0, -omega * cgg, -gm, 0.0] * count for _ in info["points"]]
    drain = [[plan.ac_frequency_hz] + [0.0, 0.0, -gds, -omega * cdd] * count for _ in info["points"]]
    return task, info, {"data": {"gmid_dc.txt": dc, "gmid_gate.txt": gate, "gmid_drain.txt": drain}, "figures": {}}


@pytest.mark.parametrize("index", [0, 1])
def test_gmid_row_against_a_hand_calculation(plan, index):
    transistor, corner = plan.transistors[index], plan.corners[1]
    task, info, result = gmid_result(plan, transistor, corner, gm=2e-4, cgg=5e-15, gds=1e-5, cdd=3e-15, current=2e-5)
    rows = measure.gmid_rows(plan, transistor, corner, result, info, task.key)
    row = rows[0]
    assert row["id_w_ua_um"] == pytest.approx(20 / 5.0)
    assert row["gm_id_per_v"] == pytest.approx(10.0)
    assert row["gm_gds"] == pytest.approx(20.0)
    assert row["ft_ghz"] == pytest.approx(2e-4 / (2 * math.pi * 5e-15) / 1e9)
    assert row["cgg_w_ff_um"] == pytest.approx(1.0)
    assert row["cdd_w_ff_um"] == pytest.approx(0.6)
    assert row["vds_v"] == pytest.approx(corner.vdd / 2)
    assert {r["vsb_v"] for r in rows} == {0.0, 0.27, 0.54, 0.81}
    assert len(rows) == len(plan.lengths_um) * plan.vsb_points * len(info["points"])


def test_gmid_row_with_a_wrong_sign_fails(plan):
    transistor, corner = plan.transistors[0], plan.corners[0]
    task, info, result = gmid_result(plan, transistor, corner, gm=-2e-4, cgg=5e-15, gds=1e-5, cdd=3e-15, current=2e-5)
    with pytest.raises(CharacteriseError, match="must all be above zero"):
        measure.gmid_rows(plan, transistor, corner, result, info, task.key)


def test_gmid_points_below_the_current_floor_are_left_out(plan):
    transistor, corner = plan.transistors[0], plan.corners[0]
    task, info, result = gmid_result(plan, transistor, corner, gm=-1e-16, cgg=5e-15, gds=1e-12, cdd=3e-15, current=1e-12)
    assert measure.gmid_rows(plan, transistor, corner, result, info, task.key) == []


def test_gmid_output_with_a_short_row_fails(plan):
    transistor, corner = plan.transistors[0], plan.corners[0]
    task, info, result = gmid_result(plan, transistor, corner, gm=2e-4, cgg=5e-15, gds=1e-5, cdd=3e-15, current=2e-5)
    result["data"]["gmid_gate.txt"][3] = result["data"]["gmid_gate.txt"][3][:-1]
    with pytest.raises(CharacteriseError, match="columns"):
        measure.gmid_rows(plan, transistor, corner, result, info, task.key)


# Bias point of the cross-check

def test_bias_point_in_both_orders():
    rows = [{"corner": "tt", "l_um": 0.5, "vsb_v": 0.0, "vgs_v": 0.1 * k, "gm_id_per_v": g, "id_w_ua_um": i}
            for k, (g, i) in enumerate([(20, 0.01), (25, 0.1), (18, 1.0), (12, 10.0), (8, 100.0)])]
    density = bias_point(rows, "tt", 0.5, 10.0)
    assert density == pytest.approx(math.exp(math.log(10.0) + 0.5 * (math.log(100.0) - math.log(10.0))))
    shuffled = rows[:]
    random.Random(1).shuffle(shuffled)
    assert bias_point(shuffled, "tt", 0.5, 10.0) == density
    assert bias_point(rows[::-1], "tt", 0.5, 10.0) == density
    with pytest.raises(CharacteriseError, match="never falls"):
        bias_point(rows, "tt", 0.5, 5.0)
    with pytest.raises(CharacteriseError, match="no rows"):
        bias_point(rows, "tt", 0.35, 10.0)


def test_predicted_sigma_by_hand():
    # 3 mV of VT and 1% of beta at gm/ID 10 add 1 mV in quadrature
    assert predicted_sigma(3.0, 1.0, 10.0) == pytest.approx(math.sqrt(10.0))


# Tables

def test_table_round_trip(tmp_path):
    rows = [{"corner": "tt", "l_um": 0.15, "vgs_v": 1.8, "vds_v": 0.01, "ron_ohm_um": 763.8237}]
    path = tables.write_table(tmp_path / "ron.csv", "sky130", "case", tables.RON_COLUMNS, rows, {"x_um": 1.5})
    table = tables.read_table(path, tables.RON_COLUMNS)
    assert table["coefficients"] == {"x_um": 1.5}
    assert table["rows"][0]["ron_ohm_um"] == 763.824
    assert path.read_text().startswith("# Generated by llasize characterise --kit sky130")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("763.824", "7a3"), "not a number"),
    (lambda text: text.replace("ron_ohm_um", "ron"), "columns"),
    (lambda text: text.replace("# fit: x_um = 1.5", "# fit: x_um = many"), "coefficient"),
    (lambda text: text.split("\n", 1)[1], "generated-file line"),
    (lambda text: text.replace(",763.824", ","), "no ron_ohm_um"),
])
def test_garbled_table_fails(tmp_path, damage, message):
    rows = [{"corner": "tt", "l_um": 0.15, "vgs_v": 1.8, "vds_v": 0.01, "ron_ohm_um": 763.824}]
    path = tables.write_table(tmp_path / "ron.csv", "sky130", "case", tables.RON_COLUMNS, rows, {"x_um": 1.5})
    path.write_text(damage(path.read_text()))
    with pytest.raises(CharacteriseError, match=message):
        tables.read_table(path, tables.RON_COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="does not exist"):
        tables.read_table(tmp_path / "gmid_nfet_01v8.csv", tables.GMID_COLUMNS)


def test_compare_rows_fails_on_one_changed_digit():
    fresh = [{"x": 1.23456}, {"x": 2.0}]
    assert command.compare_rows(fresh, [{"x": 1.23456}, {"x": 2.0}], ["x"], "case") == 2
    with pytest.raises(CharacteriseError, match="row 2: x is 2 in the rerun, 2.00001"):
        command.compare_rows(fresh, [{"x": 1.23456}, {"x": 2.00001}], ["x"], "case")
    with pytest.raises(CharacteriseError, match="2 rows, the committed table 1"):
        command.compare_rows(fresh, [{"x": 1.23456}], ["x"], "case")
