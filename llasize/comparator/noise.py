# Noise bench of the double-tail comparator

import argparse
import cmath
import dataclasses
import math
import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from llasize import LlasizeError
from llasize.comparator import probit
from llasize.comparator.bench import deck_header
from llasize.kits import load_kit
from llasize.spec import load_spec
from llasize.spice import read_wrdata, run_deck

BOLTZMANN = 1.380649e-23

# Solver of every deck, from a comparison with a tighter run at ff_hot
SOLVER = "reltol=1e-5 klu"
MAX_STEP = 500e-12

# The S-curve and the static case must agree within this factor
AGREEMENT = 1.5

# Clock edges of 20 ps, and the decision read at 95% of the cycle
EDGE = 20e-12
READ = 0.95

# Sources of the S-curve and the static case. "evaluation" is the channel noise of the latch devices, tile by
# tile over the evaluation; "latch" is kT/C on lp and ln at one instant, a model that the default leaves out
SOURCES = ("input", "reset", "latch", "evaluation")
DEFAULT_SOURCES = ("input", "reset", "evaluation")

# Nets that the evaluation density holds at their transient voltages, and their names in the deck's parameters
HELD = (("dip", "vdp"), ("din", "vdn"), ("lp", "vlp"), ("ln", "vln"), ("ltop", "vtop"), ("clkb", "vckb"))


@dataclass
class Settings:
    decisions: int = 150
    levels: int = 7
    spread: float = 1.5
    noise_step: float = 20e-12
    tile_fraction: float = 0.05
    tile_least: float = 10e-12
    pulse: float = 5e-3
    charge: float = 0.1e-15
    offset_span: float = 8e-3
    offset_bisections: int = 10
    shift_span: float = 3e-3
    shift_bisections: int = 8
    window: float = 1.5
    latch_points: int = 7
    eval_tile_fraction: float = 0.05
    eval_charge: float = 0.1e-15
    eval_frequency: float = 1e9
    seed: int = 20261225
    max_step: float = MAX_STEP
    solver: str = SOLVER


@dataclass
class Corner:
    header: Path
    netlist: Path
    folder: Path
    name: str
    vdd: float
    vcm: float
    fclk: float
    cload: float
    temp: float
    kit: dict

    @property
    def period(self):
        return 1.0 / self.fclk

    @property
    def edge(self):
        """Rising clock edge of the first cycle; the clock starts high and falls at 0."""
        return 0.5 * self.period

    @property
    def kt(self):
        return BOLTZMANN * (self.temp + 273.15)


def corner_from_environment(design="dtc_sky130", root="."):
    """The corner that signoff gives a command bench, from its SIGNOFF_ variables."""
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VCM",
                                 "SIGNOFF_FCLK", "SIGNOFF_CLOAD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise LlasizeError(f"noise bench: {', '.join(missing)} not set; run it from signoff or give --corner")
    spec = load_spec(Path(root) / f"specs/{design}.toml", root)
    return Corner(
        header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
        folder=Path(os.environ["SIGNOFF_DIR"]), name=os.environ.get("SIGNOFF_CORNER", "corner"),
        vdd=float(os.environ["SIGNOFF_VDD"]), vcm=float(os.environ["SIGNOFF_VCM"]),
        fclk=float(os.environ["SIGNOFF_FCLK"]), cload=float(os.environ["SIGNOFF_CLOAD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]), kit=load_kit(spec.kit),
    )


def corner_of_design(root, design, corner_name, folder, netlist=None):
    """A corner outside signoff, with the kit's models and the committed schematic netlist."""
    root = Path(root)
    corner = load_spec(root / f"specs/{design}.toml", root).corner(corner_name)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Keep the models and parameters of the bench header, without its cell netlist
    lines, kit = deck_header(root, design, f"* {corner.name}", corner.name)
    header = folder / "header.spice"
    header.write_text("\n".join(lines[:-1]) + "\n")
    return Corner(header=header, netlist=Path(netlist or root / "designs" / design / "dtc.spice").resolve(), folder=folder,
                  name=corner.name, vdd=corner.vdd, vcm=corner.params["vcm"], fclk=corner.params["fclk"],
                  cload=corner.params["cload"], temp=corner.temp, kit=kit)


def number(value):
    return f"{value:.12g}"


def fixture(corner, settings, title):
    """Supplies, clock, load and cell of every transient deck."""
    period = corner.period
    return [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".options {settings.solver}",
        "* supplies",
        f"vvdd vdd 0 {number(corner.vdd)}",
        "vvss vss 0 0",
        "* clock, starting high so that every decision follows a whole reset phase",
        f"vclk clk 0 pulse(0 {number(corner.vdd)} {number(-0.5 * period)} {number(EDGE)} {number(EDGE)} "
        f"{number(0.5 * period - EDGE)} {number(period)})",
        "* SAR logic load",
        f"cloadp outp 0 {number(corner.cload)}",
        f"cloadn outn 0 {number(corner.cload)}",
        "xdut inp inn clk outp outn vdd vss dtc",
    ]


def decision_lines(vh, label, inside=False):
    """Control lines that set 'decided' from vp and vn, and fail on a cycle that decides neither way.

    Inside a bisection, a cycle that decides neither way lies on the flip itself, where the latch has not left its
    balance point by the time it is read. It is counted as outp winning, which moves the flip by less than one step.
    """
    outputs = f"{label} at $&vid V, outp $&vp V, outn $&vn V"
    if inside:
        undecided = [f'  echo "note: no decision in {outputs}; taken as the flip"', "  let decided = 1", "  let metastable = metastable + 1"]
    else:
        undecided = [f'  echo "Error: no decision in {outputs}"', "  let failed = 1"]
    return [
        "let decided = 0",
        f"if vp > {vh}",
        f"  if vn < {vh}",
        "    let decided = 1",
        "  end",
        "else",
        f"  if vn > {vh}",
        "    let decided = -1",
        "  end",
        "end",
        "if decided = 0",
        *undecided,
        "end",
    ]


def decide_lines(corner, settings, read_at, label, inside=False):
    """Control lines of one decision: a one-cycle transient from a fresh reset at the input vid."""
    lines = [
        "alterparam v0 = $&vid",
        "reset",
        f"tran {number(settings.max_step)} {number(corner.period)} 0 {number(settings.max_step)}",
        f"meas tran vp find v(outp) at={number(read_at)}",
        f"meas tran vn find v(outn) at={number(read_at)}",
        "set vp_now = $&vp",
        "set vn_now = $&vn",
        "setplot const",
        "destroy all",
        "let vp = $vp_now",
        "let vn = $vn_now",
        "let decisions = decisions + 1",
    ]
    return lines + decision_lines(number(corner.vdd / 2), label, inside)


def bisection(name, alters, centre, span, steps, corner, settings, read_at):
    """Control lines of one bisection for the differential input at which the decision flips.

    Every decision is a one-cycle transient from a fresh reset, with the injection settings of
    alters, and the flip is printed as flip_<name>.
    """
    lines = [f"* flip with {name}"]
    lines += [f"alterparam {key} = {number(value)}" for key, value in alters.items()]
    lines += [f"let lo = {centre} - {number(span)}", f"let hi = {centre} + {number(span)}", "let k = 0"]
    lines += [
        "if failed = 0",
        f"while k < {steps}",
        "  let vid = (lo + hi)/2",
    ]
    lines += ["  " + line for line in decide_lines(corner, settings, read_at, name, inside=True)]
    lines += [
        "  if failed > 0",
        "    break",
        "  end",
        "  if decided > 0",
        "    let hi = vid",
        "  else",
        "    let lo = vid",
        "  end",
        "  let k = k + 1",
        "end",
        "end",
        f"let flip_{name} = (lo + hi)/2",
        f'echo "flip_{name} = $&flip_{name}"',
    ]
    return lines


def injection_sources(corner):
    """Input pulse, and charge pulses on Di and the latch node, each set by .param for one cycle."""
    vcm = number(corner.vcm)
    return [
        "* static differential input and a short differential pulse",
        ".param v0=0 pa=0 pt=0 pw=25p",
        f"vinp inp pp {{{vcm}+v0/2}}",
        "vpp pp 0 pulse(0 {pa/2} {pt} 1p 1p {pw-1p} 1)",
        f"vinn inn pn {{{vcm}-v0/2}}",
        "vpn pn 0 pulse(0 {-pa/2} {pt} 1p 1p {pw-1p} 1)",
        "* charge pulses of 10 ps into Di+ and the latch node lp",
        ".param qr=0 tr=0 ql=0 tl=0",
        "iqr 0 xdut.dip pulse(0 {qr/10p} {tr} 2p 2p 8p 1)",
        "iql 0 xdut.lp pulse(0 {ql/10p} {tl} 2p 2p 8p 1)",
        "* charge over one evaluation tile, into lp and out of ln",
        ".param qe=0 te=0 tw=10p",
        "iqe xdut.ln xdut.lp pulse(0 {qe/tw} {te} 1p 1p {tw-1p} 1)",
    ]


def control_header():
    return [".control", "op", "setplot const", "destroy all", "let failed = 0", "let decisions = 0", "let metastable = 0"]


def control_footer():
    return ['echo "decisions_count = $&decisions"', 'echo "metastable_count = $&metastable"',
            "if failed > 0", '  echo "Error: the noise bench search failed"', "end", ".endc", ".end"]


def search_deck(corner, settings):
    """Offset without noise, the decision time at 1 mV beyond it, and Di+ over the evaluation."""
    read_at = READ * corner.period
    lines = fixture(corner, settings, "Noise bench, flip and decision time without noise")
    lines += injection_sources(corner)
    lines += control_header()
    span = settings.offset_span

    # Decide at both ends of the span before bisecting
    lines += [f"* ends of the span, {number(span * 1e3)} mV"]
    for sign, expected in ((-1, -1), (1, 1)):
        lines += [f"let vid = {number(sign * span)}"]
        lines += decide_lines(corner, settings, read_at, "the span end")
        lines += [f"if decided = {-expected}", f'  echo "Error: no flip in the search span of the noise bench at $&vid V"',
                  "  let failed = 1", "end"]
    # Centre the search 1 uV off zero, so that no decision lands on the balance point of a symmetric netlist
    lines += bisection("offset", {}, "1u", span, settings.offset_bisections, corner, settings, read_at)

    # Time the decision at 1 mV beyond the flip and sample Di+ on the way
    times = [corner.edge + i * 25e-12 for i in range(0, 81)]
    lines += [
        "if failed = 0",
        "  let vid = flip_offset + 1m",
        "  alterparam v0 = $&vid",
        "  reset",
        f"  tran {number(settings.max_step)} {number(corner.period)} 0 {number(settings.max_step)}",
        f"  meas tran tdec trig v(clk) val={number(corner.vdd / 2)} rise=1 targ v(outp) val={number(corner.vdd / 2)} rise=1",
        '  echo "tdec_s = $&tdec"',
    ]
    for i, time in enumerate(times):
        lines += [f"  meas tran di{i} find v(xdut.dip) at={number(time)}", f'  echo "di_{i} = $&di{i}"']
    held = " ".join(f"v(xdut.{net})" for net, _ in HELD)
    lines += [f"  wrdata bias.txt v(clk) {held}", "end"]
    lines += control_footer()
    return "\n".join(lines) + "\n", times


def tile_length(settings, tdec):
    """Pulse length of the kernel, a fixed fraction of the decision time."""
    return max(settings.tile_least, settings.tile_fraction * tdec)


def kernel_targets(corner, settings, tdec):
    """Pulse times that tile the input from one tile before the edge to the window's end."""
    tile = tile_length(settings, tdec)
    end = corner.edge + settings.window * tdec
    targets = []
    time = corner.edge - tile
    index = 0
    while time < end:
        targets.append((f"in{index}", time))
        time += tile
        index += 1
    return targets


def latch_times(corner, settings, tdec):
    """Times of the latch charge over the first part of the evaluation, where the latch starts."""
    count = settings.latch_points
    return [corner.edge + tdec * (0.15 + 0.6 * i / (count - 1)) for i in range(count)]


def evaluation_tile(settings, tdec):
    """Length of an evaluation tile, a fixed fraction of the decision time."""
    return max(5e-12, settings.eval_tile_fraction * tdec)


def evaluation_targets(corner, settings, tdec):
    """Tiles of the latch-node charge from one tile before the edge to the window's end."""
    tile = evaluation_tile(settings, tdec)
    count = math.ceil((settings.window * tdec + tile) / tile)
    return [(f"ev{index}", corner.edge - tile + index * tile) for index in range(count)]


def sensitivity_deck(corner, settings, offset, tdec, only_evaluation=False):
    """Flips with an input pulse in each tile, a charge on Di+ at the edge, on lp at several times, and
    between ln and lp in each evaluation tile; with only_evaluation, the evaluation tiles alone."""
    read_at = READ * corner.period
    lines = fixture(corner, settings, "Noise bench, impulse sensitivity of the decision")
    lines += injection_sources(corner)
    lines += control_header()
    centre = number(offset)
    reset_time = corner.edge + EDGE
    tile = tile_length(settings, tdec)

    # Search once with nothing injected, so that every shift is taken on the same grid of decisions
    targets = [("zero", {"pa": 0, "qr": 0, "ql": 0, "qe": 0})]
    for name, time in [] if only_evaluation else kernel_targets(corner, settings, tdec):
        alters = {"pa": settings.pulse, "pt": time, "pw": tile, "qr": 0, "ql": 0}
        targets.append((name, alters))
    if not only_evaluation:
        targets.append(("reset", {"pa": 0, "qr": settings.charge, "tr": reset_time, "ql": 0}))
    for i, time in enumerate([] if only_evaluation else latch_times(corner, settings, tdec)):
        targets.append((f"latch{i}", {"pa": 0, "qr": 0, "ql": settings.charge, "tl": time}))
    evaluation = evaluation_tile(settings, tdec)
    for name, time in evaluation_targets(corner, settings, tdec):
        targets.append((name, {"pa": 0, "qr": 0, "ql": 0, "qe": settings.eval_charge, "te": time, "tw": evaluation}))
    # Stop tiling the input, and the latch nodes, once three tiles in a row after the peak move the flip by less
    # than two steps
    resolution = 2 * settings.shift_span / 2**settings.shift_bisections
    group = None
    for name, alters in targets:
        is_tile = name[:2] in ("in", "ev") and name[2:].isdigit()
        if is_tile and name[:2] != group:
            group = name[:2]
            lines += ["let quiet = 0", "let peaked = 0", "let skip = 0"]
        if is_tile:
            lines += ["if skip = 0"]
        lines += bisection(name, alters, centre, settings.shift_span, settings.shift_bisections, corner, settings, read_at)
        lines += [
            f"let moved = abs(flip_{name} - flip_zero)" if name != "zero" else "let moved = 0",
            f"if moved > {number(settings.shift_span - 2 * resolution)}",
            f'  echo "Error: {name} moved the flip to the end of the search span"',
            "  let failed = 1",
            "end",
        ]
        if is_tile:
            lines += [
                f"if moved > {number(10 * resolution)}", "  let peaked = 1", "end",
                f"if moved < {number(2 * resolution)}", "  let quiet = quiet + peaked", "else", "  let quiet = 0", "end",
                "if quiet > 2", "  let skip = 1", "end",
                "else",
                f'echo "flip_{name} = $&flip_zero"',
                "end",
            ]
    lines += control_footer()
    return "\n".join(lines) + "\n", [name for name, _ in targets]


def operating_lines(corner, clock):
    """Models, cell, supplies, clk at a voltage (or a parameter given as text), inn at vcm and the cell instance."""
    vcm = number(corner.vcm)
    clock = clock if isinstance(clock, str) else number(clock)
    return [f".include {corner.header}", f".include {corner.netlist}", f"vvdd vdd 0 {number(corner.vdd)}", "vvss vss 0 0",
            f"vclk clk 0 {clock}", f"vinn inn 0 {vcm}", "xdut inp inn clk outp outn vdd vss dtc"]


def density_deck(corner, di_bias):
    """Input-referred density of the preamp with the clock high and Di forced to its integration bias."""
    lines = [
        "Noise bench, input-referred density of the preamp",
        *operating_lines(corner, corner.vdd),
        f"vinp inp 0 dc {number(corner.vcm)} ac 1",
        "* Di forced to its integration bias, and the difference of their currents as a voltage",
        f"vfp xdut.dip 0 {number(di_bias)}",
        f"vfn xdut.din 0 {number(di_bias)}",
        "hp sp 0 vfp 1",
        "hn so sp vfn -1",
        ".control",
        "op",
        "noise v(so) vinp dec 20 1e6 1e11",
        "setplot noise1",
        "wrdata density.txt inoise_spectrum",
        "let points = length(inoise_spectrum)",
        'echo "density_points = $&points"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def capacitance_deck(corner, frequency=1e10):
    """Capacitance of Di+ and of lp in reset, from the admittance at one frequency."""
    lines = [
        "Noise bench, Di and latch node capacitance in reset",
        *operating_lines(corner, 0.0),
        f"vinp inp 0 {number(corner.vcm)}",
        "idi 0 xdut.dip dc 0 ac 1",
        "ilp 0 xdut.lp dc 0 ac 0",
        ".control",
        "op",
        f"ac lin 1 {number(frequency)} {number(frequency)}",
        f"let c_di = imag(1/v(xdut.dip))/(2*pi*{number(frequency)})",
        'echo "c_di = $&c_di"',
        "alter idi acmag = 0",
        "alter ilp acmag = 1",
        f"ac lin 1 {number(frequency)} {number(frequency)}",
        f"let c_lp = imag(1/v(xdut.lp))/(2*pi*{number(frequency)})",
        'echo "c_lp = $&c_lp"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_rows(path):
    """Time and the voltage of clk and of each held net, from the search transient's bias.txt."""
    rows = read_columns(path, 2 * (1 + len(HELD)))
    return [[row[0]] + row[1::2] for row in rows]


def bias_at(rows, time):
    """Voltages of clk and the held nets at one time, interpolated between the transient's points."""
    for first, second in zip(rows, rows[1:]):
        if first[0] <= time <= second[0]:
            fraction = 0.0 if second[0] == first[0] else (time - first[0]) / (second[0] - first[0])
            return [a + fraction * (b - a) for a, b in zip(first[1:], second[1:])]
    raise LlasizeError(f"noise bench: {time:g} s lies outside the sampled bias transient")


def evaluation_density_deck(corner, settings, biases):
    """Short-circuit noise of i(lp) - i(ln) from every device, with clk and the latch's nets held at each bias.

    biases holds one list of clk and HELD voltages per tile; the density is read at one frequency, where the
    channel noise is white, and printed as sev_<index> in A/sqrt(Hz).
    """
    params = " ".join(f"{name}=0" for _, name in HELD)
    lines = [
        "Noise bench, short-circuit noise of the latch nodes over the evaluation",
        f".param vck=0 {params}",
        *operating_lines(corner, "{vck}"),
        f"vinp inp 0 dc {number(corner.vcm)} ac 1",
        "* the latch's nets and Di held, so that each device sits at its transient bias",
        *[f"vf{net} xdut.{net} 0 {{{name}}}" for net, name in HELD],
        "* the difference of the currents that lp and ln take from their holding sources, as a voltage",
        "hp sp 0 vflp 1",
        "hn sd sp vfln -1",
        ".control",
    ]
    frequency = number(settings.eval_frequency)
    for index, bias in enumerate(biases):
        lines += [f"alterparam vck = {number(bias[0])}"]
        lines += [f"alterparam {name} = {number(value)}" for (_, name), value in zip(HELD, bias[1:])]
        lines += ["reset", f"noise v(sd) vinp lin 1 {frequency} {frequency}", "let sev = onoise_spectrum",
                  f'echo "sev_{index} = $&sev"', "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Evaluation:
    """Channel noise of the latch devices over the evaluation, tile by tile.

    The source is a current from ln into lp. gains holds the flip's shift per coulomb of that source, held
    constant over each tile in the sensitivity runs, and densities the one-sided density of i(lp) - i(ln) at
    each tile's centre.
    The source carries half of that difference, so its density is a quarter of it.
    """
    starts: list
    tile: float
    gains: list
    densities: list

    def source_densities(self):
        return [density / 4 for density in self.densities]

    @property
    def variance(self):
        """Input-referred variance (V^2): half the source density times the tile, times the squared gain."""
        return sum(0.5 * density * self.tile * gain * gain for density, gain in zip(self.source_densities(), self.gains))

    def sigmas(self):
        """Amplitude sigma of the source in each tile (A), which gives the tile's charge the variance S*T/2."""
        return [math.sqrt(density / (2 * self.tile)) for density in self.source_densities()]

    @property
    def last(self):
        """Index of the last tile that moves the flip."""
        moving = [index for index, gain in enumerate(self.gains) if gain != 0]
        return moving[-1] if moving else -1


def evaluation_of(starts, tile, shifts, charge, densities):
    """Evaluation noise from the tiles' flip shifts and densities; a charge into lp that raises the flip most,
    a density that is not positive or a count that does not match fails."""
    if not shifts or len(shifts) != len(densities) or len(shifts) != len(starts):
        raise LlasizeError(f"noise bench: {len(starts)} evaluation tiles, {len(shifts)} shifts and {len(densities)} densities")
    largest = max(shifts, key=abs)
    if largest >= 0:
        raise LlasizeError(f"noise bench: a charge from ln into lp moved the flip by {largest * 1e3:.4f} mV at most, it must lower it")
    for index, density in enumerate(densities):
        if not density > 0 or math.isinf(density):
            raise LlasizeError(f"noise bench: the latch-node noise density of evaluation tile {index} came out as {density:g} A^2/Hz")
    return Evaluation(list(starts), tile, [shift / charge for shift in shifts], list(densities))


def read_columns(path, columns=2):
    """Rows of a wrdata file as floats; a short or garbled row fails."""
    return read_wrdata(path, columns, "noise bench")


@dataclass
class Kernel:
    """Decision-equivalent input of each tile, as a fraction of the tile's pulse amplitude."""
    starts: list
    weights: list
    tile: float

    @property
    def area(self):
        return sum(self.weights)

    @property
    def energy(self):
        return sum(w * w for w in self.weights) / self.tile

    @property
    def window(self):
        """Length of an ideal integrator with the same area and energy."""
        return self.area**2 / self.energy

    @property
    def centroid(self):
        total = sum(w * w for w in self.weights)
        return sum((t + 0.5 * self.tile) * w * w for t, w in zip(self.starts, self.weights)) / total

    def response(self, frequency):
        """Fourier transform at one frequency, each tile a rectangle."""
        if frequency == 0:
            return complex(self.area)
        x = math.pi * frequency * self.tile
        shape = math.sin(x) / x
        return sum(w * shape * cmath.exp(-2j * math.pi * frequency * (t + 0.5 * self.tile))
                   for t, w in zip(self.starts, self.weights))


def weighted_density(spectrum, kernel, lowest):
    """Mean of the input-referred density (V^2/Hz) over the band from lowest, weighted by |H(f)|^2."""
    points = [(f, s * s) for f, s in spectrum if f >= lowest]
    if len(points) < 2:
        raise LlasizeError(f"noise bench: the .noise spectrum has fewer than two points above {lowest:g} Hz")
    weighted = total = 0.0
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        w1 = abs(kernel.response(f1)) ** 2
        w2 = abs(kernel.response(f2)) ** 2
        weighted += 0.5 * (s1 * w1 + s2 * w2) * (f2 - f1)
        total += 0.5 * (w1 + w2) * (f2 - f1)
    return weighted / total


@dataclass
class Static:
    """Second simulation: each noise term referred to the input through measured sensitivities."""
    density: float
    window: float
    area: float
    gain_reset: float
    gain_latch: float
    c_di: float
    c_lp: float
    kt: float
    energy: float
    evaluation: float = 0.0

    def terms(self, gain_scale=1.0):
        """Input-referred variance of each source (V^2); gain_scale multiplies every gain."""
        reset_gain = self.gain_reset * gain_scale
        latch_gain = self.gain_latch * gain_scale
        return {
            "input": 0.5 * self.density * self.energy,
            "reset": 2 * self.kt / self.c_di / reset_gain**2,
            "latch": 2 * self.kt / self.c_lp / latch_gain**2,
            "evaluation": self.evaluation / gain_scale**2,
        }

    def sigma(self, sources=DEFAULT_SOURCES, gain_scale=1.0):
        terms = self.terms(gain_scale)
        return math.sqrt(sum(terms[name] for name in sources))


def static_case(kernel, spectrum, fclk, reset_shift, latch_shift, charge, c_di, c_lp, kt):
    """Static case from the kernel, the .noise spectrum, the charge responses and the capacitances.

    A positive pulse on inp must lower the flip, a charge into Di+ must raise it and a charge into
    lp must lower it; any other sign is a swapped sense and fails.
    """
    if not 0.8 <= kernel.area <= 1.2:
        raise LlasizeError(f"noise bench: the input pulses add up to {kernel.area:.3f} of a static input, outside 0.8 to 1.2")
    if reset_shift <= 0:
        raise LlasizeError(f"noise bench: a charge into Di+ moved the flip by {reset_shift * 1e3:.4f} mV, it must raise it")
    if latch_shift >= 0:
        raise LlasizeError(f"noise bench: a charge into lp moved the flip by {latch_shift * 1e3:.4f} mV, it must lower it")
    for name, value in (("Di+", c_di), ("lp", c_lp)):
        if not value > 0:
            raise LlasizeError(f"noise bench: the capacitance of {name} came out as {value:g} F")
    density = weighted_density(spectrum, kernel, 0.5 * fclk)
    gain_reset = (charge / c_di) / reset_shift
    gain_latch = (charge / c_lp) / -latch_shift
    return Static(density, kernel.window, kernel.area, gain_reset, gain_latch, c_di, c_lp, kt, kernel.energy)


@dataclass
class Cycle:
    level: float
    noisy: bool


def gaussian_stream(seed, name):
    """A seeded stream of unit normal numbers, the same on every run with the same seed."""
    generator = random.Random(f"{seed}:{name}")
    while True:
        yield generator.gauss(0.0, 1.0)


def pwl_text(name, nodes, points, indent="+ "):
    lines = [f"{name} {nodes} pwl("]
    chunk = []
    for time, value in points:
        chunk.append(f"{number(time)} {number(value)}")
        if len(chunk) == 6:
            lines.append(indent + " ".join(chunk))
            chunk = []
    lines.append(indent + " ".join(chunk + [")"]))
    return "\n".join(lines)


def scurve_cycles(settings, offset, sigma):
    """A noise-off pass over the levels, then the noisy decisions, the levels taken in turn."""
    count = settings.levels
    levels = [offset + settings.spread * sigma * (2 * j / (count - 1) - 1) for j in range(count)]
    cycles = [Cycle(levels[0], False)]
    cycles += [Cycle(level, False) for level in levels]
    cycles += [Cycle(levels[i % count], True) for i in range(count * settings.decisions)]
    return levels, cycles


def scurve_sources(corner, settings, cycles, window, static, latch_time, sources, seed, evaluation=None):
    """PWL sources of the S-curve: the static level with the input noise, and the charges on Di and the latch.

    The noise is random only from window[0] to window[1] after each rising clock edge, and a
    charge of 10 ps is put into Di+ and Di- just after the edge and into lp and ln at latch_time.
    The evaluation source runs from ln into lp, with a random value at the centre of each evaluation
    tile up to two tiles past the last one that moves the flip, joined by straight lines.
    """
    if "evaluation" in sources and evaluation is None:
        raise LlasizeError("noise bench: the evaluation source needs the evaluation tiles")
    period = corner.period
    step = settings.noise_step
    sample_sigma = math.sqrt(static.density / (2 * step))
    reset_sigma = math.sqrt(corner.kt * static.c_di)
    latch_sigma = math.sqrt(corner.kt * static.c_lp)
    streams = {name: gaussian_stream(seed, name) for name in ("input", "dip", "din", "lp", "ln", "evaluation")}
    tiles = []
    if "evaluation" in sources:
        count = min(len(evaluation.starts), evaluation.last + 3)
        tiles = [(start - corner.edge, sigma) for start, sigma in zip(evaluation.starts[:count], evaluation.sigmas()[:count])]
    latch_noise = [(0.0, 0.0)]
    differential = []
    charges = {name: [(0.0, 0.0)] for name in ("dip", "din", "lp", "ln")}
    previous = cycles[0].level
    differential.append((0.0, previous))
    start, stop = window
    samples = max(1, math.ceil((stop - start) / step))
    for index, cycle in enumerate(cycles):
        base = index * period
        edge = base + 0.5 * period

        # Change the level while the clock is low
        if index > 0 and cycle.level != previous:
            differential += [(base + 0.1 * period, previous), (base + 0.15 * period, cycle.level)]
        previous = cycle.level
        if not cycle.noisy:
            continue

        # Add the input noise sample by sample in the window
        if "input" in sources:
            differential.append((edge + start, cycle.level))
            for i in range(1, samples):
                differential.append((edge + start + i * step, cycle.level + sample_sigma * next(streams["input"])))
            differential.append((edge + start + samples * step, cycle.level))

        # Put the reset and latch charges in as 10 ps pulses
        for name, sigma, time, source in (("dip", reset_sigma, edge + EDGE, "reset"), ("din", reset_sigma, edge + EDGE, "reset"),
                                          ("lp", latch_sigma, edge + latch_time, "latch"), ("ln", latch_sigma, edge + latch_time, "latch")):
            if source not in sources:
                continue
            current = sigma * next(streams[name]) / 10e-12
            charges[name] += [(time, 0.0), (time + 2e-12, current), (time + 10e-12, current), (time + 12e-12, 0.0)]

        # Put a random value at the centre of each evaluation tile, joined by straight lines, which cost the
        # solver fewer steps than held levels with short steps between them
        if tiles:
            latch_noise.append((edge + tiles[0][0], 0.0))
            for tile_start, sigma in tiles:
                latch_noise.append((edge + tile_start + 0.5 * evaluation.tile, sigma * next(streams["evaluation"])))
            latch_noise.append((edge + tiles[-1][0] + evaluation.tile, 0.0))

    vcm = corner.vcm
    lines = [
        pwl_text("vinp", "inp 0", [(t, vcm + v / 2) for t, v in differential]),
        pwl_text("vinn", "inn 0", [(t, vcm - v / 2) for t, v in differential]),
    ]
    for name, points in charges.items():
        if len(points) > 1:
            lines.append(pwl_text(f"iq{name}", f"0 xdut.{name}", points))
    if len(latch_noise) > 1:
        lines.append(pwl_text("iqev", "xdut.ln xdut.lp", latch_noise))
    return "\n".join(lines)


def scurve_deck(corner, settings, cycles, window, static, latch_time, sources, seed, evaluation=None):
    lines = fixture(corner, settings, "Noise bench, S-curve with injected noise")
    lines.append(scurve_sources(corner, settings, cycles, window, static, latch_time, sources, seed, evaluation))
    stop = len(cycles) * corner.period
    lines += [
        ".control",
        "save v(outp) v(outn)",
        f"tran {number(settings.max_step)} {number(stop)} 0 {number(settings.max_step)}",
        "wrdata scurve.txt v(outp) v(outn)",
        "let points = length(time)",
        'echo "scurve_points = $&points"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_decisions(path, corner, count):
    """outp (1) or outn (0) at 95% of each cycle; a cycle that decides neither way fails."""
    rows = read_columns(path, 4)
    times = [row[0] for row in rows]
    outp = [row[1] for row in rows]
    outn = [row[3] for row in rows]
    half = corner.vdd / 2
    decisions = []
    j = 0
    for index in range(count):
        at = (index + READ) * corner.period
        while j + 1 < len(times) and times[j + 1] < at:
            j += 1
        if j + 1 >= len(times):
            raise LlasizeError(f"noise bench: the S-curve transient ends before cycle {index}")
        fraction = (at - times[j]) / (times[j + 1] - times[j])
        vp = outp[j] + fraction * (outp[j + 1] - outp[j])
        vn = outn[j] + fraction * (outn[j + 1] - outn[j])
        if vp > half > vn:
            decisions.append(1)
        elif vn > half > vp:
            decisions.append(0)
        else:
            raise LlasizeError(f"noise bench: no decision in S-curve cycle {index}, outp {vp:.3f} V, outn {vn:.3f} V")
    return decisions


def clean_step(decisions):
    """True when the decisions over rising levels are 0s and then 1s, starting at 0 and ending at 1."""
    return bool(decisions) and decisions[0] == 0 and decisions[-1] == 1 and all(a <= b for a, b in zip(decisions, decisions[1:]))


@dataclass
class Characterised:
    """What the S-curve needs from the noiseless runs at one corner."""
    offset: float
    tdec: float
    kernel: Kernel
    static: Static
    latch_time: float
    latch: list
    edge: float
    evaluation: Evaluation = None

    @property
    def window(self):
        """Noise window after the edge: from the first tile to two tiles past the last that moves the flip."""
        edge = self.edge
        start = self.kernel.starts[0] - edge
        moving = [t for t, w in zip(self.kernel.starts, self.kernel.weights) if abs(w) > 0.01]
        stop = (max(moving) if moving else self.kernel.starts[-1]) - edge + 2 * self.kernel.tile
        return start, stop


def most_sensitive(latch):
    """Time and shift of the latch charge that moves the flip furthest down."""
    return min(latch, key=lambda pair: pair[1])


def characterise(corner, settings, log=print):
    """Flip, decision time, impulse sensitivities, preamp density and capacitances, and the static case."""
    folder = corner.folder
    kit = corner.kit

    # Find the flip and the decision time without noise
    deck, times = search_deck(corner, settings)
    found = run_deck(deck, folder, kit, expect=["flip_offset", "tdec_s", "decisions_count"], name="search")
    offset, tdec = found["flip_offset"], found["tdec_s"]
    di = [(time, found[f"di_{i}"]) for i, time in enumerate(times)]
    log(f"noise bench {corner.name}: flip without noise {offset * 1e3:.4f} mV, decision time {tdec * 1e12:.0f} ps at 1 mV beyond it")

    # Measure the decision's sensitivity to input pulses and to charges on Di+ and lp
    deck, names = sensitivity_deck(corner, settings, offset, tdec)
    found = flips = run_deck(deck, folder, kit, expect=[f"flip_{name}" for name in names], name="sensitivity")
    tiles = kernel_targets(corner, settings, tdec)
    zero = found["flip_zero"]
    kernel = Kernel([time for _, time in tiles], [(zero - found[f"flip_{name}"]) / settings.pulse for name, _ in tiles],
                    tile_length(settings, tdec))
    reset_shift = found["flip_reset"] - zero
    latch = [(time - corner.edge, found[f"flip_latch{i}"] - zero) for i, time in enumerate(latch_times(corner, settings, tdec))]
    latch_time, latch_shift = most_sensitive(latch)
    log(f"noise bench {corner.name}: kernel area {kernel.area:.3f}, window {kernel.window * 1e12:.0f} ps, "
        f"latch most sensitive {latch_time * 1e12:.0f} ps after the edge")

    # Take the preamp density at Di's value where the kernel is centred, and the node capacitances
    di_bias = interpolate(di, kernel.centroid)
    run_deck(density_deck(corner, di_bias), folder, kit, expect=["density_points"], name="density")
    spectrum = [(row[0], row[1]) for row in read_columns(folder / "density.txt", 2)]
    found = run_deck(capacitance_deck(corner), folder, kit, expect=["c_di", "c_lp"], name="capacitance")
    static = static_case(kernel, spectrum, corner.fclk, reset_shift, latch_shift, settings.charge, found["c_di"], found["c_lp"], corner.kt)

    evaluation = latch_nodes(corner, settings, tdec, flips)
    static = dataclasses.replace(static, evaluation=evaluation.variance)
    log(f"noise bench {corner.name}: latch nodes over {evaluation.last + 1} evaluation tiles of {evaluation.tile * 1e12:.1f} ps, "
        f"{math.sqrt(static.evaluation) * 1e3:.4f} mV")
    return Characterised(offset, tdec, kernel, static, latch_time, latch, corner.edge, evaluation)


def latch_nodes(corner, settings, tdec, flips, name="evaluation"):
    """The latch nodes' short-circuit noise at each evaluation tile's centre, on the transient bias of the
    search's bias.txt, with the tiles' flips."""
    tile = evaluation_tile(settings, tdec)
    starts = [time for _, time in evaluation_targets(corner, settings, tdec)]
    rows = bias_rows(corner.folder / "bias.txt")
    biases = [bias_at(rows, start + 0.5 * tile) for start in starts]
    printed = run_deck(evaluation_density_deck(corner, settings, biases), corner.folder, corner.kit,
                       expect=[f"sev_{index}" for index in range(len(starts))], name=name)
    zero = flips["flip_zero"]
    return evaluation_of(starts, tile, [flips[f"flip_ev{index}"] - zero for index in range(len(starts))], settings.eval_charge,
                         [printed[f"sev_{index}"] ** 2 for index in range(len(starts))])


def measure_evaluation(corner, settings, measured, name):
    """The latch nodes' term alone, with other settings, in the run folder of a characterised corner."""
    deck, names = sensitivity_deck(corner, settings, measured.offset, measured.tdec, only_evaluation=True)
    flips = run_deck(deck, corner.folder, corner.kit, expect=[f"flip_{item}" for item in names], name=f"sensitivity_{name}")
    return latch_nodes(corner, settings, measured.tdec, flips, name=f"evaluation_{name}")


def scurve(corner, settings, measured, sources=DEFAULT_SOURCES, name="scurve"):
    """Decisions of the S-curve around the flip, noise off first; returns the levels, decisions and fit."""
    expected = measured.static.sigma(sources)
    levels, cycles = scurve_cycles(settings, measured.offset, expected)
    deck = scurve_deck(corner, settings, cycles, measured.window, measured.static, measured.latch_time, sources, settings.seed,
                       measured.evaluation)
    run_deck(deck.replace("scurve.txt", f"{name}.txt"), corner.folder, corner.kit, expect=["scurve_points"], name=name)
    decisions = read_decisions(corner.folder / f"{name}.txt", corner, len(cycles))
    quiet = decisions[1:1 + settings.levels]
    if not clean_step(quiet):
        raise LlasizeError(f"noise bench: the noise-off pass does not step cleanly from 0 to 1 over the levels: {quiet}")
    noisy = decisions[1 + settings.levels:]
    ones, counts = level_counts(levels, noisy)
    return levels, noisy, probit.fit(levels, ones, counts)


def level_counts(levels, noisy):
    """Ones and decisions at each level, the levels taken in turn."""
    count = len(levels)
    return [sum(noisy[j::count]) for j in range(count)], [len(noisy[j::count]) for j in range(count)]


def write_counts(path, levels, noisy):
    ones, counts = level_counts(levels, noisy)
    rows = ["level_v,ones,decisions"] + [f"{level:.9g},{one},{count}" for level, one, count in zip(levels, ones, counts)]
    Path(path).write_text("\n".join(rows) + "\n")


def measure(corner, settings, sources=DEFAULT_SOURCES, log=print):
    """Every step of the bench at one corner; returns the figures to print."""
    measured = characterise(corner, settings, log)
    static = measured.static
    expected = static.sigma(sources)
    log(f"noise bench {corner.name}: static case {expected * 1e3:.4f} mV from {', '.join(sources)}")
    levels, noisy, fitted = scurve(corner, settings, measured, sources)
    write_counts(corner.folder / "scurve_counts.csv", levels, noisy)
    terms = static.terms()
    return {
        "vn_mv": fitted.sigma * 1e3,
        "vn_error_mv": fitted.sigma_error * 1e3,
        "vn_centre_mv": fitted.centre * 1e3,
        "vn_static_mv": expected * 1e3,
        "vn_ratio": fitted.sigma / expected,
        "vn_input_mv": math.sqrt(terms["input"]) * 1e3,
        "vn_reset_mv": math.sqrt(terms["reset"]) * 1e3,
        "vn_latch_mv": math.sqrt(terms["latch"]) * 1e3,
        "vn_eval_mv": math.sqrt(terms["evaluation"]) * 1e3,
        "eval_tile_ps": measured.evaluation.tile * 1e12,
        "eval_tiles": measured.evaluation.last + 1,
        "eval_density_pa": math.sqrt(max(measured.evaluation.densities)) * 1e12,
        "density_nv": math.sqrt(static.density) * 1e9,
        "window_ps": static.window * 1e12,
        "kernel_area": static.area,
        "gain_reset": static.gain_reset,
        "gain_latch": static.gain_latch,
        "latch_ps": measured.latch_time * 1e12,
        "cdi_ff": static.c_di * 1e15,
        "clp_ff": static.c_lp * 1e15,
        "decisions_count": len(noisy),
    }


def disagreement(ratio, factor=AGREEMENT):
    """The failure text when the S-curve over the static case lies outside 1/factor to factor, else None."""
    if 1 / factor <= ratio <= factor:
        return None
    return f"noise bench: the S-curve is {ratio:.3f} times the static case, outside 1/{factor:g} to {factor:g}"


def interpolate(points, at):
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= at <= t2:
            return v1 + (v2 - v1) * (at - t1) / (t2 - t1)
    raise LlasizeError(f"noise bench: {at:g} s lies outside the sampled Di waveform")


def corner_decisions(text):
    """Decision counts by corner name from 'name=count,name=count'."""
    counts = {}
    for item in filter(None, text.split(",")):
        name, _, count = item.partition("=")
        if not name or not count.isdigit():
            raise LlasizeError(f"noise bench: '{item}' in --corner-decisions is not NAME=COUNT")
        counts[name] = int(count)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m llasize.comparator.noise", description="Noise bench of the comparator, as a signoff command bench")
    parser.add_argument("--design", default="dtc_sky130")
    parser.add_argument("--decisions", type=int, default=Settings.decisions, help="noisy decisions at each level")
    parser.add_argument("--corner-decisions", default="", help="decisions at each level for named corners, as tt=60,ss_cold=60")
    parser.add_argument("--levels", type=int, default=Settings.levels)
    parser.add_argument("--sources", default=",".join(DEFAULT_SOURCES),
                        help=f"noise sources to inject, comma-separated, from {', '.join(SOURCES)}")
    parser.add_argument("--corner", help="run outside signoff at this corner of the limits file, on the schematic or --netlist")
    parser.add_argument("--netlist", help="cell netlist for --corner (default the committed schematic netlist)")
    parser.add_argument("--run-dir", default="build/noise", help="run folder for --corner")
    args = parser.parse_args(argv)
    sources = tuple(name for name in args.sources.split(",") if name)
    unknown = set(sources) - set(SOURCES)
    try:
        if unknown or not sources:
            raise LlasizeError(f"noise bench: unknown or no noise sources in '{args.sources}'")
        if args.levels < 7 or args.decisions < 1 or min(corner_decisions(args.corner_decisions).values(), default=1) < 1:
            raise LlasizeError("noise bench: the S-curve needs seven or more levels and one or more decisions at each")
        if args.corner:
            corner = corner_of_design(".", args.design, args.corner, Path(args.run_dir) / args.corner, args.netlist)
        else:
            corner = corner_from_environment(args.design)
        decisions = corner_decisions(args.corner_decisions).get(corner.name, args.decisions)
        settings = Settings(decisions=decisions, levels=args.levels)
        figures = measure(corner, settings, sources, log=lambda text: print(text, flush=True))
    except LlasizeError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # Fail a run whose second simulation disagrees, after printing its figures
    problem = disagreement(figures["vn_ratio"])
    if problem:
        print(f"Error: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
