"""Noise bench tests: S-curve fit, noise sources, kernel and static case."""

import dataclasses
import math
import re
import random
from pathlib import Path

import pytest

from llasize import LlasizeError
from llasize.comparator import noise, probit
from llasize.kits import load_kit
from llasize.spice import SpiceError, run_deck

PROJECT = Path(__file__).resolve().parent.parent
LEVELS = [-1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5]


def draw_curve(generator, centre, sigma, levels, count):
    return [sum(generator.random() < probit.phi((x - centre) / sigma) for _ in range(count)) for x in levels]


def test_fit_recovers_a_known_sigma_and_its_spread():
    generator = random.Random(7)
    sigma = 0.45
    levels = [sigma * x for x in LEVELS]
    fits = [probit.fit(levels, draw_curve(generator, 0.05, sigma, levels, 150), [150] * 7) for _ in range(300)]
    sigmas = [fit.sigma for fit in fits]
    mean = sum(sigmas) / len(sigmas)
    spread = math.sqrt(sum((s - mean) ** 2 for s in sigmas) / (len(sigmas) - 1))
    reported = sum(fit.sigma_error for fit in fits) / len(fits)
    print(f"true sigma {sigma}, mean fit {mean:.4f}, spread of fits {spread:.4f}, mean reported error {reported:.4f}")
    assert mean == pytest.approx(sigma, rel=0.02)
    assert reported == pytest.approx(spread, rel=0.2)


@pytest.mark.parametrize("ones", [[0, 0, 0, 5, 10, 19, 19], [21, 25, 30, 35, 40, 40, 40], [20] * 7])
def test_fit_fails_when_the_curve_never_crosses_half(ones):
    with pytest.raises(probit.FitError, match="never crosses 50%"):
        probit.fit(LEVELS, ones, [40] * 7)


def test_a_curve_just_past_half_crosses():
    assert probit.crosses_half(LEVELS, [0, 0, 5, 19, 21, 35, 40], [40] * 7)
    assert not probit.crosses_half(LEVELS, [0, 0, 5, 19, 20, 20, 20], [40] * 7)


def test_fit_fails_on_a_curve_without_spread():
    with pytest.raises(probit.FitError):
        probit.fit(LEVELS, [0, 0, 0, 40, 40, 40, 40], [40] * 7)


@pytest.mark.parametrize("levels, ones, counts", [
    (LEVELS, [0, 0, 5, 20, 35, 40], [40] * 7),
    (LEVELS, [0, 0, 5, 20, 35, 40, 41], [40] * 7),
    (LEVELS, [0, 0, 5, 20, 35, 40, 0], [40, 40, 40, 40, 40, 40, 0]),
    (LEVELS[:2], [0, 40], [40, 40]),
])
def test_fit_fails_on_garbled_counts(levels, ones, counts):
    with pytest.raises(probit.FitError):
        probit.fit(levels, ones, counts)


def test_corner_decisions():
    assert noise.corner_decisions("tt=60,ss_cold=40") == {"tt": 60, "ss_cold": 40}
    assert noise.corner_decisions("") == {}
    with pytest.raises(LlasizeError, match="not NAME=COUNT"):
        noise.corner_decisions("tt=sixty")


def test_clean_step():
    assert noise.clean_step([0, 0, 0, 1, 1, 1, 1])
    assert noise.clean_step([0, 1, 1, 1, 1, 1, 1])
    assert not noise.clean_step([0, 0, 1, 0, 1, 1, 1])
    assert not noise.clean_step([1, 1, 1, 1, 1, 1, 1])
    assert not noise.clean_step([0, 0, 0, 0, 0, 0, 0])
    assert not noise.clean_step([])


def test_most_sensitive_latch_time_in_both_orders():
    early, late = (100e-12, -0.3e-3), (150e-12, -0.1e-3)
    assert noise.most_sensitive([early, late]) == early
    assert noise.most_sensitive([late, early]) == early


def rectangle(count, tile=25e-12, start=0.0):
    return noise.Kernel([start + i * tile for i in range(count)], [1.0 / count] * count, tile)


def test_kernel_of_an_ideal_integrator():
    kernel = rectangle(6)
    assert kernel.area == pytest.approx(1.0)
    assert kernel.window == pytest.approx(150e-12)
    assert kernel.centroid == pytest.approx(75e-12)
    assert abs(kernel.response(0.0)) == pytest.approx(1.0)
    assert abs(kernel.response(1 / 150e-12)) < 1e-9
    assert abs(kernel.response(0.5 / 150e-12)) == pytest.approx(2 / math.pi, rel=1e-6)


def test_weighted_density_of_a_flat_and_a_stepped_spectrum():
    kernel = rectangle(6)
    frequencies = [10 ** (6 + i / 20) for i in range(101)]
    flat = [(f, 8e-9) for f in frequencies]
    assert noise.weighted_density(flat, kernel, 5e7) == pytest.approx(64e-18, rel=1e-9)

    # A density that doubles above 20 GHz, where the integrator passes little, moves the mean only a little
    stepped = [(f, 8e-9 if f < 2e10 else 8e-9 * math.sqrt(2)) for f in frequencies]
    mean = noise.weighted_density(stepped, kernel, 5e7)
    assert 64e-18 < mean < 1.1 * 64e-18
    with pytest.raises(LlasizeError, match="fewer than two points"):
        noise.weighted_density(flat, kernel, 2e11)


def static(kernel=None, reset_shift=1e-3, latch_shift=-0.3e-3):
    spectrum = [(10 ** (6 + i / 20), 8e-9) for i in range(101)]
    return noise.static_case(kernel or rectangle(6), spectrum, 1e8, reset_shift, latch_shift, 0.05e-15, 10e-15, 9e-15, 5.5e-21)


def test_static_terms_by_hand():
    case = static()
    terms = case.terms()
    assert terms["evaluation"] == 0.0
    assert terms["input"] == pytest.approx(64e-18 / (2 * 150e-12))
    assert case.gain_reset == pytest.approx(0.05e-15 / 10e-15 / 1e-3)
    assert terms["reset"] == pytest.approx(2 * 5.5e-21 / 10e-15 / 5.0**2)
    assert terms["latch"] == pytest.approx(2 * 5.5e-21 / 9e-15 / (0.05e-15 / 9e-15 / 0.3e-3) ** 2)
    assert case.sigma(("reset", "latch"), gain_scale=2) == pytest.approx(0.5 * case.sigma(("reset", "latch")))


@pytest.mark.parametrize("area, passes", [(0.79, False), (0.81, True), (1.19, True), (1.21, False), (-1.0, False)])
def test_static_case_holds_the_kernel_area_to_a_static_input(area, passes):
    kernel = noise.Kernel([i * 25e-12 for i in range(6)], [area / 6] * 6, 25e-12)
    if passes:
        static(kernel)
    else:
        with pytest.raises(LlasizeError, match="add up to"):
            static(kernel)


@pytest.mark.parametrize("reset_shift, latch_shift, message", [(-1e-3, -0.3e-3, "Di\\+"), (1e-3, 0.3e-3, "lp"), (0.0, -0.3e-3, "Di\\+")])
def test_static_case_rejects_a_swapped_sense(reset_shift, latch_shift, message):
    with pytest.raises(LlasizeError, match=message):
        static(reset_shift=reset_shift, latch_shift=latch_shift)


def evaluation(shifts=(-0.2e-3, -1.0e-3, -0.4e-3, 0.0), densities=(4e-23, 3e-23, 2e-23, 1e-23)):
    starts = [5e-9 - 10e-12 + i * 10e-12 for i in range(len(shifts))]
    return noise.evaluation_of(starts, 10e-12, list(shifts), 0.1e-15, list(densities))


def test_evaluation_variance_written_out():
    """The source from ln into lp carries half of i(lp) - i(ln), so its density is a quarter of the printed one."""
    case = evaluation()
    gains = [-2e12, -1e13, -4e12, 0.0]
    assert case.gains == pytest.approx(gains)
    written_out = sum(0.5 * (d / 4) * 10e-12 * g * g for d, g in zip((4e-23, 3e-23, 2e-23, 1e-23), gains))
    print(f"evaluation term {math.sqrt(case.variance) * 1e3:.4f} mV, written out {math.sqrt(written_out) * 1e3:.4f} mV")
    assert case.variance == pytest.approx(written_out, rel=1e-12)
    assert case.sigmas()[0] == pytest.approx(math.sqrt(1e-23 / (2 * 10e-12)))
    assert case.last == 2


@pytest.mark.parametrize("shifts, passes", [
    ([-1.0e-3, 0.2e-3], True), ([0.2e-3, -1.0e-3], True),
    ([1.0e-3, -0.2e-3], False), ([-0.2e-3, 1.0e-3], False), ([0.0, 0.0], False),
])
def test_evaluation_sense_from_the_largest_shift_in_both_orders(shifts, passes):
    if passes:
        evaluation(shifts, [1e-23, 1e-23])
    else:
        with pytest.raises(LlasizeError, match="must lower it"):
            evaluation(shifts, [1e-23, 1e-23])


@pytest.mark.parametrize("densities, message", [
    ([1e-23, 0.0], "tile 1 came out as 0"), ([1e-23, -1e-23], "tile 1"), ([math.inf, 1e-23], "tile 0"),
    ([1e-23], "2 shifts and 1 densities"),
])
def test_evaluation_fails_on_a_bad_density(densities, message):
    with pytest.raises(LlasizeError, match=message):
        evaluation([-1e-3, -0.5e-3], densities)


def test_static_case_adds_the_evaluation_term():
    case = dataclasses.replace(static(), evaluation=evaluation().variance)
    terms = case.terms()
    assert case.sigma() == pytest.approx(math.sqrt(terms["input"] + terms["reset"] + terms["evaluation"]))
    assert case.sigma(("evaluation",), gain_scale=2) == pytest.approx(0.5 * math.sqrt(terms["evaluation"]))
    assert "latch" not in noise.DEFAULT_SOURCES


def test_bias_rows_are_read_and_interpolated(tmp_path):
    path = tmp_path / "bias.txt"
    columns = 1 + len(noise.HELD)
    write_rows(path, [sum(([t, 0.1 * k + t * 1e9] for k in range(columns)), []) for t in (0.0, 1e-9, 2e-9)])
    rows = noise.bias_rows(path)
    assert len(rows[0]) == 1 + columns
    assert noise.bias_at(rows, 1.5e-9) == pytest.approx([0.1 * k + 1.5 for k in range(columns)])
    with pytest.raises(LlasizeError, match="outside the sampled bias"):
        noise.bias_at(rows, 3e-9)
    write_rows(path, [[0.0, 1.0, 0.0, 1.0]])
    with pytest.raises(LlasizeError, match="columns"):
        noise.bias_rows(path)
    with pytest.raises(LlasizeError, match="was not written"):
        noise.bias_rows(tmp_path / "missing.txt")


def corner(tmp_path):
    return noise.Corner(Path("header.spice"), Path("cells.spice"), tmp_path, "tt", 1.8, 1.35, 1e8, 30e-15, 27.0, {})


def sources_text(tmp_path, seed, count=20, sources=("input", "reset", "latch")):
    settings = noise.Settings(decisions=count // 7 + 1)
    levels, cycles = noise.scurve_cycles(settings, 0.0, 0.5e-3)
    return noise.scurve_sources(corner(tmp_path), settings, cycles, (-25e-12, 200e-12), static(), 120e-12,
                                sources, seed, evaluation())


def test_noise_sources_repeat_with_one_seed(tmp_path):
    first = sources_text(tmp_path, 11)
    assert first == sources_text(tmp_path, 11)
    assert first != sources_text(tmp_path, 12)
    print(f"{len(first.splitlines())} source lines, identical for one seed")


def pwl_points(text, name):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"{name} "))
    values = []
    for line in lines[start + 1:]:
        fields = line[2:].split()
        values += [float(field) for field in fields if field != ")"]
        if ")" in fields:
            break
    return list(zip(values[0::2], values[1::2]))


def test_input_noise_is_random_only_in_the_window(tmp_path):
    text = sources_text(tmp_path, 3, count=70)
    period = 1e-8
    levels = {round(level, 12) for level in noise.scurve_cycles(noise.Settings(), 0.0, 0.5e-3)[0]}
    inside = outside = 0
    for time, value in pwl_points(text, "vinp"):
        level = round((value - 1.35) * 2, 12)
        if -25e-12 < time % period - 0.5 * period < 200e-12:
            inside += level not in levels
        else:
            outside += 1
            assert level in levels, f"noise at {time:g} s, outside the window"
    print(f"{inside} noisy points inside the windows, {outside} points outside on a level")
    assert inside > 0


def test_input_noise_density_against_an_ideal_integrator():
    """The PWL noise of one sample per step, averaged over a window, has the variance S/(2T)."""
    density = 64e-18
    step = 20e-12
    window = 200e-12
    sample_sigma = math.sqrt(density / (2 * step))
    stream = noise.gaussian_stream(5, "input")
    samples = int(window / step)
    averages = []
    for _ in range(20000):
        points = [0.0] + [sample_sigma * next(stream) for _ in range(samples - 1)] + [0.0]
        area = sum(0.5 * (a + b) * step for a, b in zip(points, points[1:]))
        averages.append(area / window)
    variance = sum(a * a for a in averages) / len(averages)
    expected = density / (2 * window) * (samples - 1) / samples
    print(f"variance {variance:.4g} V^2, S/(2T) with the window's end samples at zero {expected:.4g} V^2")
    assert variance == pytest.approx(expected, rel=0.04)


def test_evaluation_noise_leaves_the_input_noise_as_it_was(tmp_path):
    """Adding the evaluation source changes no input sample, and its levels lie only in the tiles up to two past the last."""
    plain = sources_text(tmp_path, 3, count=70, sources=("input", "reset"))
    both = sources_text(tmp_path, 3, count=70, sources=("input", "reset", "evaluation"))
    assert pwl_points(plain, "vinp") == pwl_points(both, "vinp")
    assert "iqev" not in plain
    period = 1e-8
    tiles = evaluation()
    first, end = tiles.starts[0] - 5e-9, tiles.starts[0] - 5e-9 + (tiles.last + 3) * tiles.tile
    levels = 0
    for time, value in pwl_points(both, "iqev"):
        into = time % period - 0.5 * period
        if value != 0.0:
            levels += 1
            assert first < into < end, f"evaluation noise at {into:g} s from the edge"
    print(f"{levels} evaluation levels, all from {first:g} to {end:g} s after the edge")
    assert levels > 0
    with pytest.raises(LlasizeError, match="needs the evaluation tiles"):
        noise.scurve_sources(corner(tmp_path), noise.Settings(), noise.scurve_cycles(noise.Settings(), 0.0, 0.5e-3)[1],
                             (-25e-12, 200e-12), static(), 120e-12, ("evaluation",), 1)


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in rows))


def test_read_decisions_of_a_written_transient(tmp_path):
    c = corner(tmp_path)
    rows = []
    for index, winner in enumerate([1, 0, 1]):
        for fraction in (0.0, 0.5, 0.9, 0.99):
            t = (index + fraction) * c.period
            high = fraction > 0.6
            rows.append([t, 1.8 if high and winner else 0.0, t, 1.8 if high and not winner else 0.0])
    write_rows(tmp_path / "a.txt", rows)
    assert noise.read_decisions(tmp_path / "a.txt", c, 3) == [1, 0, 1]

    # A cycle with both outputs low decides neither way
    rows[6][3] = rows[7][3] = 0.0
    write_rows(tmp_path / "b.txt", rows)
    with pytest.raises(LlasizeError, match="no decision in S-curve cycle 1"):
        noise.read_decisions(tmp_path / "b.txt", c, 3)

    # A transient that stops early, a garbled row and a missing file fail
    with pytest.raises(LlasizeError, match="ends before cycle 3"):
        noise.read_decisions(tmp_path / "a.txt", c, 4)
    (tmp_path / "c.txt").write_text((tmp_path / "a.txt").read_text() + "1.0e-8 garbled 2 3\n")
    with pytest.raises(LlasizeError, match="not numeric"):
        noise.read_decisions(tmp_path / "c.txt", c, 3)
    (tmp_path / "d.txt").write_text("time v(outp) time v(outn)\n" + (tmp_path / "a.txt").read_text())
    with pytest.raises(LlasizeError, match="line 1 is not numeric"):
        noise.read_decisions(tmp_path / "d.txt", c, 3)
    with pytest.raises(LlasizeError, match="was not written"):
        noise.read_decisions(tmp_path / "missing.txt", c, 3)


def test_bench_fails_without_its_signoff_variables(monkeypatch, in_root, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main([]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["--sources", "input,shot"], ["--levels", "6"], ["--decisions", "0"],
                                  ["--corner-decisions", "tt=0"], ["--corner-decisions", "tt:60"]])
def test_bench_refuses_bad_options(argv, in_root, capsys):
    assert noise.main(argv) == 1
    print(capsys.readouterr().err)


DESIGN = "dtc_sky130"


@pytest.fixture(scope="module")
def ff_hot(tmp_path_factory):
    """The schematic at ff_hot, the worst corner for noise, characterised once."""
    corner = noise.corner_of_design(Path(__file__).resolve().parent.parent, DESIGN, "ff_hot", tmp_path_factory.mktemp("ff_hot"))
    measured = noise.characterise(corner, noise.Settings())
    static = measured.static
    print(f"ff_hot schematic: flip {measured.offset * 1e3:.4f} mV, window {static.window * 1e12:.1f} ps, "
          f"gains {static.gain_reset:.2f} and {static.gain_latch:.2f}, density {math.sqrt(static.density) * 1e9:.2f} nV/rtHz")
    return corner, measured


def within(ratio):
    return noise.disagreement(ratio) is None


@pytest.mark.parametrize("ratio, agrees", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_agreement_of_the_scurve_with_the_static_case(ratio, agrees):
    assert within(ratio) == agrees


def test_scurve_against_the_static_case_at_ff_hot(ff_hot):
    corner, measured = ff_hot
    static = measured.static
    levels, noisy, fitted = noise.scurve(corner, noise.Settings(decisions=60), measured)
    expected = static.sigma()
    ratio = fitted.sigma / expected
    print(f"S-curve {fitted.sigma * 1e3:.4f} +- {fitted.sigma_error * 1e3:.4f} mV, static case {expected * 1e3:.4f} mV, ratio {ratio:.3f}")
    assert within(ratio)

    # Hold the static case to a hand calculation of its three terms from the printed quantities
    kt = corner.kt
    tiles = measured.evaluation
    latch_nodes = sum(density / 8 * tiles.tile * gain**2 for density, gain in zip(tiles.densities, tiles.gains))
    by_hand = math.sqrt(static.density * static.area**2 / (2 * static.window)
                        + 2 * kt / (static.c_di * static.gain_reset**2) + latch_nodes)
    print(f"hand calculation {by_hand * 1e3:.4f} mV")
    assert by_hand == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("sources", [("reset", "evaluation")])
def test_charge_noise_against_its_gains(ff_hot, sources):
    """The S-curve of the charge sources alone holds their measured gains; doubled, they miss."""
    corner, measured = ff_hot
    levels, noisy, fitted = noise.scurve(corner, noise.Settings(decisions=60), measured, sources, name="scurve_" + "_".join(sources))
    expected = measured.static.sigma(sources)
    doubled = measured.static.sigma(sources, gain_scale=2)
    print(f"S-curve of {' and '.join(sources)} {fitted.sigma * 1e3:.4f} +- {fitted.sigma_error * 1e3:.4f} mV, "
          f"static {expected * 1e3:.4f} mV, with doubled gains {doubled * 1e3:.4f} mV")
    assert within(fitted.sigma / expected)
    assert not within(fitted.sigma / doubled)


def test_scurve_solver_against_a_tighter_run(ff_hot):
    """The chosen solver decides as a run at reltol 1e-6 with 20 ps steps does, decision by decision."""
    corner, measured = ff_hot
    chosen = noise.Settings(decisions=20)
    tight = noise.Settings(decisions=20, solver="reltol=1e-6 klu", max_step=20e-12)
    _, first, fit_chosen = noise.scurve(corner, chosen, measured, name="scurve_chosen")
    _, second, fit_tight = noise.scurve(corner, tight, measured, name="scurve_tight")
    differing = sum(a != b for a, b in zip(first, second))
    print(f"chosen {fit_chosen.sigma * 1e3:.4f} mV, tight {fit_tight.sigma * 1e3:.4f} mV, {differing} of {len(first)} decisions differ")
    assert len(first) == len(second) == 140
    assert differing <= 3


@pytest.mark.xfail(reason="listed miss in tests/misses.md", strict=False)
def test_static_case_meets_the_noise_row_at_ff_hot(ff_hot):
    """The schematic's static case at ff_hot, with the latch-node term counted, within the noise row (0.5 mV)."""
    corner, measured = ff_hot
    terms = {name: math.sqrt(value) * 1e3 for name, value in measured.static.terms().items()}
    print(f"static case {measured.static.sigma() * 1e3:.4f} mV: input {terms['input']:.4f}, reset {terms['reset']:.4f}, "
          f"latch nodes {terms['evaluation']:.4f} mV")
    assert measured.static.sigma() <= 0.5e-3


def test_evaluation_tiles_against_tiles_of_half_the_length(ff_hot):
    """The latch-node term with evaluation tiles of half the length agrees within 10%, so the tiles follow the
    sensitivity and the density over the release of M9 and M10."""
    corner, measured = ff_hot
    half = noise.measure_evaluation(corner, noise.Settings(eval_tile_fraction=0.025), measured, "half")
    chosen, finer = math.sqrt(measured.static.evaluation), math.sqrt(half.variance)
    print(f"latch-node term {chosen * 1e3:.4f} mV with {measured.evaluation.tile * 1e12:.1f} ps tiles, "
          f"{finer * 1e3:.4f} mV with {half.tile * 1e12:.1f} ps tiles")
    assert chosen == pytest.approx(finer, rel=0.1)


@pytest.fixture(scope="module")
def characterised(tmp_path_factory, ff_hot):
    """Bench and first-order figures of the schematic at every corner, each run once."""
    from llasize.comparator.first_order import estimates

    root = Path(__file__).resolve().parent.parent
    cache = {"ff_hot": ff_hot}
    first = {}
    folder = tmp_path_factory.mktemp("first_order")
    for result in estimates(root / "designs" / DESIGN / "sizing.toml", root / "specs" / f"{DESIGN}.toml", folder):
        first[result.corner] = result
        if result.corner not in cache:
            corner = noise.corner_of_design(root, DESIGN, result.corner, tmp_path_factory.mktemp(result.corner))
            cache[result.corner] = (corner, noise.characterise(corner, noise.Settings()))
    return cache, first


# First-order terms that miss the bench; see tests/misses.md
FIRST_ORDER_MISSES = {("ss_cold", "gain"), ("ss_cold", "reset"), ("tt", "latch"), ("ss_cold", "latch")}


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ff_hot"])
@pytest.mark.parametrize("quantity", ["window", "gain", "preamp", "reset", "latch"])
def test_first_order_noise_against_the_bench(characterised, corner_name, quantity, request):
    """Each first-order noise term, its integration window and its gain agree with the bench within 1.5."""
    if (corner_name, quantity) in FIRST_ORDER_MISSES:
        request.applymarker(pytest.mark.xfail(reason="listed miss in tests/misses.md", strict=False))
    cache, first = characterised
    corner, measured = cache[corner_name]
    static = measured.static
    terms = static.terms()
    estimate = first[corner_name].terms
    bench = {
        "window": static.window * 1e12,
        "gain": static.gain_reset,
        "preamp": math.sqrt(terms["input"]) * 1e6,
        "reset": math.sqrt(terms["reset"]) * 1e6,
        "latch": math.sqrt(terms["latch"]) * 1e6,
    }[quantity]
    hand = {
        "window": estimate["noise"]["window ps"],
        "gain": estimate["noise"]["gain"],
        "preamp": estimate["noise_uv"]["preamp"],
        "reset": estimate["noise_uv"]["reset"],
        "latch": estimate["noise_uv"]["latch"],
    }[quantity]
    print(f"{corner_name} {quantity}: first order {hand:.4g}, bench {bench:.4g}, ratio {hand / bench:.3f}")
    assert within(hand / bench)


def test_solver_comparison_fails_on_a_design_that_is_not_there(in_root, capsys):
    from llasize.comparator import noise_solver

    assert noise_solver.main(["--design", "nokit", "--run-dir", "build/test_noise_solver"]) == 2
    print(capsys.readouterr().err)


def bisection_run(tmp_path, vos_in, band):
    """The noise bench's flip search on the stand-in with a band of no decision, from its span ends inwards."""
    (tmp_path / "header.spice").write_text(f".param vos_in={vos_in:g} band={band:g}\n")
    c = noise.Corner(tmp_path / "header.spice", PROJECT / "tests" / "cases" / "metastable_dtc.spice", tmp_path, "tt", 1.8, 0.9,
                     1e8, 30e-15, 27.0, {})
    settings = noise.Settings()
    read_at = noise.READ * c.period
    lines = noise.fixture(c, settings, "Noise bench flip search on a stand-in") + noise.injection_sources(c) + noise.control_header()
    for sign in (-1, 1):
        lines += [f"let vid = {sign * settings.offset_span:g}"] + noise.decide_lines(c, settings, read_at, "the span end")
    lines += noise.bisection("offset", {}, "1u", settings.offset_span, settings.offset_bisections, c, settings, read_at)
    lines += noise.control_footer()
    return run_deck("\n".join(lines) + "\n", tmp_path, None, expect=["flip_offset", "metastable_count"], name="search"), settings


def test_bisection_takes_a_cycle_without_decision_as_the_flip(tmp_path):
    # The first bisection point is the search centre, 1 uV, so a flip there with a 0.5 uV band decides neither way
    figures, settings = bisection_run(tmp_path, 1e-6, 0.5e-6)
    step = 2 * settings.offset_span / 2**settings.offset_bisections
    print(f"flip {figures['flip_offset'] * 1e6:.2f} uV, step {step * 1e6:.2f} uV, {figures['metastable_count']:g} cycles without decision")
    assert figures["metastable_count"] == 1
    assert abs(figures["flip_offset"] - 1e-6) < step


def test_bisection_off_the_band_has_no_undecided_cycle(tmp_path):
    figures, settings = bisection_run(tmp_path, 0.37e-3, 0.5e-6)
    print(f"flip {figures['flip_offset'] * 1e6:.2f} uV")
    assert figures["metastable_count"] == 0
    assert abs(figures["flip_offset"] - 0.37e-3) < 2 * settings.offset_span / 2**settings.offset_bisections


def test_no_decision_at_a_span_end_fails(tmp_path):
    with pytest.raises(SpiceError, match="no decision in the span end"):
        bisection_run(tmp_path, 0.0, 1.0)


def test_latch_density_in_reset_against_a_lone_device(tmp_path):
    """In reset (clk low, Di at vdd, lp, ln and ltop at ground) only M9 and M10 conduct on the latch nodes, so the
    density of i(lp) - i(ln) is twice that of one such device alone, at the same bias and corner."""
    c = noise.corner_of_design(PROJECT, DESIGN, "ff_hot", tmp_path / "cell")
    held = {"dip": c.vdd, "din": c.vdd, "lp": 0.0, "ln": 0.0, "ltop": 0.0, "clkb": c.vdd}
    bias = [0.0] + [held[net] for net, _ in noise.HELD]
    cell = run_deck(noise.evaluation_density_deck(c, noise.Settings(), [bias]), c.folder, c.kit, expect=["sev_0"], name="evaluation")

    # One M9 of the schematic, its drain held at ground and its gate at vdd
    text = (PROJECT / "designs" / DESIGN / "dtc.spice").read_text()
    instance = re.search(r"^XM9 lp dip vss vss (.*\n(?:\+.*\n)*)", text, re.M).group(1)
    lone = "\n".join([
        "M9 alone", f".include {c.header}", "vd d 0 0", f"vg g 0 dc {c.vdd} ac 1", "hs so 0 vd 1",
        f"XM9 d g 0 0 {instance}", ".control", "op", "let gds = @m.xm9.msky130_fd_pr__nfet_01v8[gds]", 'echo "gds = $&gds"',
        "noise v(so) vg lin 1 1e9 1e9", "let s = onoise_spectrum", 'echo "s = $&s"', ".endc", ".end"]) + "\n"
    alone = run_deck(lone, tmp_path / "lone", c.kit, expect=["s", "gds"], name="lone")
    ratio = cell["sev_0"] ** 2 / (2 * alone["s"] ** 2)
    thermal = alone["s"] ** 2 / (4 * c.kt * alone["gds"])
    print(f"cell {cell['sev_0'] ** 2:.4g} A^2/Hz, two lone devices {2 * alone['s'] ** 2:.4g} A^2/Hz, ratio {ratio:.4f}; "
          f"one device over 4kT*gds {thermal:.3f}")
    assert ratio == pytest.approx(1.0, abs=0.1)
