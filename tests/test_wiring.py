"""Wiring report: capacitance per net, path resistance and pair imbalance of an extracted netlist."""

import re
from pathlib import Path

import pytest

from llasize.layout import wiring
from llasize.layout.wiring import WiringError, read_netlist, report
from llasize.spice import run_deck

CASE = Path(__file__).resolve().parent / "cases" / "wiring" / "small.spice"

# Sums written in the header of the case
HAND = {"tail": 1.75, "dip": 3.00, "din": 2.50, "clk": 0.65, "vss": 4.50}


def test_totals_match_the_hand_count():
    data = read_netlist(CASE)
    for net, value in HAND.items():
        assert data["wiring"][net] == pytest.approx(value, abs=1e-9), net
    assert set(data["wiring"]) == set(HAND)
    assert data["own"] == {"dip": pytest.approx(0.7)}
    assert data["ports"] == ["dip", "din", "clk", "vss"]
    assert (data["capacitors"], data["resistors"]) == (9, 4)


def test_rows_largest_first_and_rails_left_out():
    rows, pairs, _ = report(CASE)
    assert [net for net, _ in rows] == ["dip", "din", "tail", "clk"]
    assert pairs == [("dip", "din", pytest.approx(3.0), pytest.approx(2.5), pytest.approx(0.5))]


@pytest.mark.parametrize("p_ff, n_ff", [(3.0, 2.0), (2.0, 3.0)])
def test_imbalance_sign_follows_the_larger_half(tmp_path, p_ff, n_ff):
    path = tmp_path / "pair.spice"
    path.write_text(f".subckt pair dip din vss\nC0 dip vss {p_ff}f\nC1 din vss {n_ff}f\n.ends\n")
    rows, pairs, _ = report(path)
    assert pairs[0][4] == pytest.approx(p_ff - n_ff)
    assert rows[0][0] == ("dip" if p_ff > n_ff else "din")


def test_just_past_a_zero_imbalance(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(".subckt pair lp ln vss\nC0 lp vss 1.001f\nC1 ln vss 1f\n.ends\n")
    _, pairs, _ = report(path)
    assert pairs == [("lp", "ln", pytest.approx(1.001), pytest.approx(1.0), pytest.approx(0.001))]


def test_second_simulation_matches_the_sum(tmp_path):
    """ngspice drives each net with 1 V at 1 MHz, every other net held at 0 V; the driven net's current gives its
    capacitance and the current into each other net's source its coupling to that net."""
    text = CASE.read_text()
    body = [line for line in text.splitlines() if not re.match(r"^(X|\.subckt|\.ends)", line, re.IGNORECASE)]
    nets = ["tail", "dip", "din", "clk", "vss"]
    data = read_netlist(CASE)
    for net in nets:
        others = [other for other in nets if other != net]
        sources = [f"V{other} {other} 0 dc 0" + (" ac 1" if other == net else "") for other in nets]
        lets = [f"let c_{other} = imag(i(V{other}))/(2*pi*1e6)" for other in others]
        deck = "\n".join(["* wiring second simulation", *body, *sources, ".control", "ac lin 1 1meg 1meg",
                          f"let cself = -imag(i(V{net}))/(2*pi*1e6)", *lets, "print cself", *[f"print c_{other}" for other in others],
                          ".endc", ".end"]) + "\n"
        printed = run_deck(deck, tmp_path / net, expect=["cself"] + [f"c_{other}" for other in others], name="wiring")
        print(net, printed["cself"] * 1e15, HAND[net])
        assert printed["cself"] * 1e15 == pytest.approx(HAND[net], rel=1e-4)
        for other in others:
            expected = data["coupling"].get((net, other), 0.0)
            assert printed[f"c_{other}"] * 1e15 == pytest.approx(expected, rel=1e-4, abs=1e-6), (net, other)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="no extracted netlist"):
        read_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("line, message", [
    ("C9 dip vss", "two nodes and a value"),
    ("C9 dip vss 1.0q", "not a SPICE number"),
    ("C9 dip vss -1f", "negative"),
    ("R9 dip din 10", "joins"),
    ("Q9 dip din vss npn", "unexpected element"),
])
def test_garbled_line_fails(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace(".ends small", f"{line}\n.ends small"))
    with pytest.raises(WiringError, match=message):
        read_netlist(path)


@pytest.mark.parametrize("text, message", [
    (".subckt bare a b\nX0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", "no parasitic capacitor"),
    (CASE.read_text().split("C5 ")[0], "no .ends"),
    ("C0 a b 1f\n.end\n", "no subcircuit"),
])
def test_incomplete_netlist_fails(tmp_path, text, message):
    path = tmp_path / "incomplete.spice"
    path.write_text(text)
    with pytest.raises(WiringError, match=message):
        read_netlist(path)


def test_required_net_without_wiring_fails():
    with pytest.raises(WiringError, match="no wiring capacitance on ltop"):
        report(CASE, require=["dip", "ltop"])


def test_command_prints_the_table_and_fails_on_a_missing_netlist(tmp_path, capsys):
    assert wiring.main(["--netlist", str(CASE)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^dip\s+3\.00$", out, re.MULTILINE)
    assert re.search(r"^dip/din\s+3\.00\s+2\.50\s+\+0\.500$", out, re.MULTILINE)
    assert wiring.main(["--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "no extracted netlist" in capsys.readouterr().err


@pytest.mark.parametrize("p_ff, n_ff, status", [
    ("1.1", "1.0", 1), ("1.0", "1.1", 1),          # 0.1 fF just past 0.099 fF, in both directions
    ("1.098", "1.0", 0), ("1.0", "1.098", 0),      # 0.098 fF within it
])
def test_imbalance_limit(tmp_path, capsys, p_ff, n_ff, status):
    path = tmp_path / "pair.spice"
    path.write_text(f".subckt pair dip din vss\nC0 dip vss {p_ff}f\nC1 din vss {n_ff}f\n.ends\n")
    assert wiring.main(["--netlist", str(path), "--max-imbalance", "0.099"]) == status
    captured = capsys.readouterr()
    assert ("exceeds 0.099 fF" in captured.err) == bool(status)


def test_imbalance_limit_without_a_pair_fails(tmp_path, capsys):
    path = tmp_path / "single.spice"
    path.write_text(".subckt single tail vss\nC0 tail vss 1f\n.ends\n")
    assert wiring.main(["--netlist", str(path), "--max-imbalance", "0.1"]) == 1
    assert "no differential pair" in capsys.readouterr().err


def pair_netlist(path, lines):
    path.write_text(".subckt pair dip din lp ln clk tail vdd vss\n" + "\n".join(lines) + "\n.ends\n")
    return path


def test_coupling_imbalance_of_the_hand_count():
    # dip couples 0.5 fF to tail and din 0.25; dip 0.2 fF to clk and din 0.45: equal in size, the first by name is kept
    data = read_netlist(CASE)
    rows = wiring.coupling_imbalances(data["coupling"], [("dip", "din")])
    assert rows == [("dip", "din", "clk", pytest.approx(0.2), pytest.approx(0.45))]


@pytest.mark.parametrize("tail_ff, clk_ff, worst", [(0.3, 0.1, "tail"), (0.1, 0.3, "clk")])
def test_coupling_imbalance_picks_the_largest(tmp_path, tail_ff, clk_ff, worst):
    path = pair_netlist(tmp_path / "pair.spice", [
        f"C0 dip tail {1.0 + tail_ff}f", "C1 din tail 1f",
        "C2 dip clk 1f", f"C3 din clk {1.0 + clk_ff}f",
    ])
    rows = wiring.coupling_imbalances(read_netlist(path)["coupling"], [("dip", "din")])
    assert rows[0][2] == worst


def test_coupling_to_another_pair_is_held_to_its_mirror(tmp_path):
    # dip to ln mirrors din to lp, so equal values balance and a coupling of both halves to ln does not
    balanced = pair_netlist(tmp_path / "balanced.spice", ["C0 dip ln 0.5f", "C1 din lp 0.5f"])
    rows = wiring.coupling_imbalances(read_netlist(balanced)["coupling"], [("dip", "din"), ("lp", "ln")])
    assert all(to_p == pytest.approx(to_n) for _, _, _, to_p, to_n in rows)
    crossed = pair_netlist(tmp_path / "crossed.spice", ["C0 dip ln 0.5f", "C1 din ln 0.5f"])
    rows = wiring.coupling_imbalances(read_netlist(crossed)["coupling"], [("dip", "din"), ("lp", "ln")])
    assert rows[0][:3] == ("dip", "din", "ln") and rows[0][3] - rows[0][4] == pytest.approx(0.5)


def test_rails_are_left_out_of_the_coupling(tmp_path):
    path = pair_netlist(tmp_path / "rails.spice", ["C0 dip vss 2f", "C1 din vdd 2f", "C2 dip clk 1f", "C3 din clk 1f"])
    rows = wiring.coupling_imbalances(read_netlist(path)["coupling"], [("dip", "din")])
    assert rows[0][3] == pytest.approx(rows[0][4])


@pytest.mark.parametrize("p_ff, n_ff, status", [
    ("1.0101", "1.0", 1), ("1.0", "1.0101", 1),    # 0.0101 fF just past 0.01 fF, in both directions
    ("1.0099", "1.0", 0), ("1.0", "1.0099", 0),    # 0.0099 fF within it
])
def test_coupling_imbalance_limit(tmp_path, capsys, p_ff, n_ff, status):
    path = pair_netlist(tmp_path / "pair.spice", [f"C0 dip clk {p_ff}f", f"C1 din clk {n_ff}f"])
    assert wiring.main(["--netlist", str(path), "--max-coupling-imbalance", "0.01"]) == status
    assert ("more than 0.01 fF" in capsys.readouterr().err) == bool(status)


# Path resistance

BRIDGE = CASE.parent / "bridge.spice"
BRIDGE_SIZING = CASE.parent / "bridge.toml"

# Path resistance in ohms worked out in the header of the bridge case
HAND_OHMS = {"d": (4.0, 40 / 9), "g": (0.0, 0.0), "s": (610 / 21, 20.0)}


def tail_netlist(path, p_ohms, n_ohms):
    """M1 and M2 on one tail, each through a single resistor to the drain of Mtail."""
    fingers = [f"X{k} {drain} {gate} tail__{side} vss sky130_fd_pr__nfet_01v8 w=2 l=0.35"
               for k, (drain, gate, side) in enumerate([("dip", "inp", "p")] * 2 + [("din", "inn", "n")] * 2)]
    path.write_text("\n".join([".subckt pair dip din inp inn clk vss", *fingers,
                               "X4 tail__t clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5",
                               f"R0 tail__p tail__t {p_ohms}", f"R1 tail__n tail__t {n_ohms}",
                               "C0 tail__t vss 1f", ".ends"]) + "\n")
    return path


def test_path_resistance_matches_the_hand_calculation():
    rows, summary = wiring.resistance_report(BRIDGE, BRIDGE_SIZING)
    assert summary == {"fingers": 5, "devices": 3, "dummies": 1}
    assert [row[:4] + (row[5],) for row in rows] == [("M1", "M2", terminal, p_net, n_net) for terminal, p_net, n_net in
                                                      [("d", "dip", "din"), ("g", "inp", "inn"), ("s", "tail", "tail")]]
    for _, _, terminal, _, p_ohms, _, n_ohms, difference in rows:
        print(terminal, p_ohms, n_ohms, HAND_OHMS[terminal])
        assert (p_ohms, n_ohms) == pytest.approx(HAND_OHMS[terminal], rel=1e-6, abs=1e-12)
        assert difference == pytest.approx(p_ohms - n_ohms)


@pytest.mark.parametrize("half, sources, expected", [
    ("p", ["tail__s1", "tail__s2"], 610 / 21),
    ("n", ["tail__s3", "tail__s4"], 20.0),
])
def test_second_simulation_matches_the_path_resistance(tmp_path, half, sources, expected):
    """ngspice drives 1 A into the tied sources of one half with the drain of Mtail grounded; the voltage is the resistance."""
    resistors = [line for line in BRIDGE.read_text().splitlines() if re.match(r"^R\S* tail", line)]
    ties = [f"Vtie{k} {sources[0]} {node} dc 0" for k, node in enumerate(sources[1:])]
    deck = "\n".join(["* wiring path resistance second simulation", *resistors, *ties, "Vjoin tail__t 0 dc 0",
                      f"Idrive 0 {sources[0]} dc 1", ".control", "op", f"let rpath = v({sources[0]})", "print rpath",
                      ".endc", ".end"]) + "\n"
    printed = run_deck(deck, tmp_path, expect=["rpath"], name="resistance")
    rows, _ = wiring.resistance_report(BRIDGE, BRIDGE_SIZING)
    solved = {"p": rows[2][4], "n": rows[2][6]}[half]
    print(half, printed["rpath"], solved, expected)
    assert printed["rpath"] == pytest.approx(expected, rel=1e-5)
    assert printed["rpath"] == pytest.approx(solved, rel=1e-5)


@pytest.mark.parametrize("p_ohms, n_ohms", [(12.0, 10.0), (10.0, 12.0)])
def test_resistance_difference_sign_follows_the_larger_half(tmp_path, p_ohms, n_ohms):
    rows, _ = wiring.resistance_report(tail_netlist(tmp_path / "pair.spice", p_ohms, n_ohms), BRIDGE_SIZING)
    source = [row for row in rows if row[2] == "s"][0]
    assert source[4:] == (pytest.approx(p_ohms), "tail", pytest.approx(n_ohms), pytest.approx(p_ohms - n_ohms))


@pytest.mark.parametrize("p_ohms, n_ohms, status", [
    (11.01, 10.0, 1), (10.0, 11.01, 1),    # 1.01 ohm just past 1 ohm, in both directions
    (10.99, 10.0, 0), (10.0, 10.99, 0),    # 0.99 ohm within it
])
def test_resistance_limit(tmp_path, capsys, p_ohms, n_ohms, status):
    path = tail_netlist(tmp_path / "pair.spice", p_ohms, n_ohms)
    assert wiring.main(["--netlist", str(path), "--sizing", str(BRIDGE_SIZING), "--max-resistance-imbalance", "1"]) == status
    captured = capsys.readouterr()
    assert ("M1/M2 s on tail/tail resistance difference" in captured.err) == bool(status)
    assert ("exceeds 1 ohm" in captured.err) == bool(status)
    assert ("every matched path within 1 ohm" in captured.out) == (not status)


def test_command_prints_the_resistance_table(capsys):
    assert wiring.main(["--netlist", str(BRIDGE), "--sizing", str(BRIDGE_SIZING), "--max-resistance-imbalance", "10"]) == 0
    out = capsys.readouterr().out
    assert "5 fingers on 3 devices, 1 dummies" in out
    assert re.search(r"^M1/M2\s+s\s+tail\s+29\.048\s+tail\s+20\.000\s+\+9\.048$", out, re.MULTILINE)
    assert re.search(r"^M1/M2\s+d\s+dip\s+4\.000\s+din\s+4\.444\s+-0\.444$", out, re.MULTILINE)


def test_design_reads_its_own_sizing_file(tmp_path, monkeypatch, capsys):
    netlists = tmp_path / "build" / "signoff" / "bridge" / "netlists"
    netlists.mkdir(parents=True)
    (netlists / "dtc.spice").write_text(BRIDGE.read_text())
    (tmp_path / "designs" / "bridge").mkdir(parents=True)
    (tmp_path / "designs" / "bridge" / "sizing.toml").write_text(BRIDGE_SIZING.read_text())
    monkeypatch.chdir(tmp_path)
    assert wiring.main(["--design", "bridge", "--max-resistance-imbalance", "10"]) == 0
    assert "resistance: designs/bridge/sizing.toml" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("R5 tail__y tail__t 50", "R5 tail__y tail__t 50q", "not a SPICE number"),
    ("R5 tail__y tail__t 50", "R5 tail__y tail__t 0", "must be above zero"),
    ("X1 dip__f2 inp tail__s2 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35",
     "X1 dip__f2 inp tail__s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5", "finger X1 .* matches no device"),
    ("X1 dip__f2 inp tail__s2 vss", "X1 dip__f2 inn tail__s2 vss", "finger X1 .* matches no device"),
    ("X1 dip__f2 inp tail__s2 vss sky130_fd_pr__nfet_01v8", "X1 dip__f2 inp tail__s2 vss sky130_fd_pr__pfet_01v8",
     "finger X1 .* matches no device"),
    ("X1 ", "* X1 ", "device M1 has nf = 2 in the sizing file and 1 in the netlist"),
    ("X5 vss__d1 vss vss__d2 vss sky130_fd_pr__nfet_01v8", "X5 vss__d1 vss vss__d2 vss sky130_fd_pr__res_generic_po",
     "neither an nfet nor a pfet"),
    ("R4 tail__x tail__t 40\nR5 tail__y tail__t 50\n", "", r"M1 s on tail: tail__s1, tail__s2 not connected"),
    ("R11 din din__f2 10", "R11 din__x din__f2 10", r"M2 d on din: din__f2 not connected"),
])
def test_garbled_resistance_netlist_fails(tmp_path, old, new, message):
    assert old in BRIDGE.read_text()
    path = tmp_path / "garbled.spice"
    path.write_text(BRIDGE.read_text().replace(old, new, 1))
    with pytest.raises(WiringError, match=message):
        wiring.resistance_report(path, BRIDGE_SIZING)


def test_finger_matching_two_devices_fails(tmp_path):
    sizing = tmp_path / "twice.toml"
    first = BRIDGE_SIZING.read_text().split("[[device]]")[2]
    sizing.write_text(BRIDGE_SIZING.read_text() + "[[device]]" + first.replace('"M1"', '"M1b"'))
    with pytest.raises(WiringError, match="finger X0 .* matches M1, M1b"):
        wiring.resistance_report(BRIDGE, sizing)


@pytest.mark.parametrize("text, message", [
    (None, "sizing file .* not found"),
    ("kit = \"sky130\"\ncell = \"bridge\"\n[[device]\nname = \"M1\"\n", "not valid TOML"),
    ("kit = \"sky130\"\ncell = \"bridge\"\n[[device]]\nname = \"M1\"\ntype = \"nmos\"\n", "device M1 has no w, l, nf, d, g, s, b"),
])
def test_missing_or_garbled_sizing_fails(tmp_path, capsys, text, message):
    sizing = tmp_path / "sizing.toml"
    if text is not None:
        sizing.write_text(text)
    with pytest.raises(WiringError, match=message):
        wiring.resistance_report(BRIDGE, sizing)
    assert wiring.main(["--netlist", str(BRIDGE), "--sizing", str(sizing)]) == 2
    assert re.search(message, capsys.readouterr().err)


def test_missing_netlist_fails_the_resistance_report(tmp_path):
    with pytest.raises(WiringError, match="no extracted netlist"):
        wiring.resistance_report(tmp_path / "absent.spice", BRIDGE_SIZING)


def test_resistance_limit_without_a_pair_fails(tmp_path, capsys):
    netlist = tmp_path / "tail.spice"
    netlist.write_text(".subckt tail clk vss\nX0 tail clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5\nC0 tail vss 1f\n.ends\n")
    sizing = tmp_path / "tail.toml"
    sizing.write_text(BRIDGE_SIZING.read_text().split("[[device]]\nname = \"M1\"")[0])
    assert wiring.main(["--netlist", str(netlist), "--sizing", str(sizing), "--max-resistance-imbalance", "1"]) == 1
    assert "no matched device pair" in capsys.readouterr().err


def test_resistance_limit_needs_a_sizing_file_with_a_netlist(capsys):
    with pytest.raises(SystemExit) as stop:
        wiring.main(["--netlist", str(BRIDGE), "--max-resistance-imbalance", "1"])
    assert stop.value.code == 2
    assert "needs --sizing" in capsys.readouterr().err


# A device whose drain and source share one net

CANCEL_SIZING = """kit = "sky130"
cell = "cancel"
""" + "".join(f"""
[[device]]
name = "{name}"
type = "nmos"
w = 4.0
l = 0.35
nf = 2
d = "clk"
g = "{gate}"
s = "{source}"
b = "vss"
""" for name, gate, source in (("M21", "inp", "clk"), ("M22", "inn", "{n_source}")))


def cancel_case(tmp_path, p_ohms, n_ohms, n_source="clk"):
    """M21 and M22 with drain and source on clk, each diffusion node through its own resistor to the clk port.

    The extraction names M21's strips (a, b) and (c, c), and M22's the other way round, (a, a) and (b, c), as
    Magic may do when both terminals are on one net.
    """
    sizing = tmp_path / "cancel.toml"
    sizing.write_text(CANCEL_SIZING.replace("{n_source}", n_source))
    fingers = ["X0 clk__pa inp clk__pb vss sky130_fd_pr__nfet_01v8 w=2 l=0.35",
               "X1 clk__pc inp clk__pc vss sky130_fd_pr__nfet_01v8 w=2 l=0.35",
               f"X2 clk__na inn {'clk__na' if n_source == 'clk' else 'tail__n'} vss sky130_fd_pr__nfet_01v8 w=2 l=0.35",
               f"X3 clk__nb inn {'clk__nc' if n_source == 'clk' else 'tail__n'} vss sky130_fd_pr__nfet_01v8 w=2 l=0.35"]
    resistors = [f"R{k} clk__{node} clk {ohms}" for k, (node, ohms) in
                 enumerate(list(zip(("pa", "pb", "pc"), p_ohms)) + list(zip(("na", "nb", "nc"), n_ohms)))]
    netlist = tmp_path / "cancel.spice"
    netlist.write_text("\n".join([".subckt cancel inp inn clk vss", *fingers, *resistors, "C0 clk vss 1f", ".ends"]) + "\n")
    return netlist, sizing


def parallel(ohms):
    return 1 / sum(1 / value for value in ohms)


def test_shared_drain_and_source_are_measured_together(tmp_path):
    """Equal strips named differently on the two sides give one row each for the gate and the diffusion, and no difference."""
    netlist, sizing = cancel_case(tmp_path, (30.0, 60.0, 90.0), (30.0, 60.0, 90.0))
    rows, _ = wiring.resistance_report(netlist, sizing)
    assert [row[2:4] for row in rows] == [("g", "inp"), ("d+s", "clk")]
    diffusion = rows[1]
    assert diffusion[4] == pytest.approx(parallel((30.0, 60.0, 90.0)))
    assert diffusion[6] == pytest.approx(diffusion[4])


@pytest.mark.parametrize("extra, status", [(1.01, 1), (-1.01, 1), (0.99, 0), (-0.99, 0)])
def test_shared_diffusion_limit_in_both_directions(tmp_path, capsys, extra, status):
    """A series resistance on M22's middle strip moves its parallel total by extra ohms against M21's."""
    p_ohms = (30.0, 60.0, 90.0)
    target = parallel(p_ohms) + extra
    middle = 1 / (1 / target - 1 / 30.0 - 1 / 90.0)
    netlist, sizing = cancel_case(tmp_path, p_ohms, (30.0, middle, 90.0))
    assert wiring.main(["--netlist", str(netlist), "--sizing", str(sizing), "--max-resistance-imbalance", "1"]) == status
    assert ("M21/M22 d+s on clk/clk resistance difference" in capsys.readouterr().err) == bool(status)


def test_partner_with_drain_and_source_apart_fails(tmp_path):
    """A device with drain and source on one net has no partner whose drain and source are apart."""
    netlist, sizing = cancel_case(tmp_path, (30.0, 60.0, 90.0), (30.0, 60.0, 90.0), n_source="tail")
    with pytest.raises(WiringError, match="M21 has no mirror partner"):
        wiring.resistance_report(netlist, sizing)


def test_shared_diffusion_on_an_inner_net_is_measured_to_the_other_devices(tmp_path):
    """With clk inside the cell, each half is measured to the driver's drain, past its own 10 ohm feed."""
    netlist, sizing = cancel_case(tmp_path, (30.0, 60.0, 90.0), (30.0, 60.0, 90.0))
    sizing.write_text(sizing.read_text() + '\n[[device]]\nname = "Mdrv"\ntype = "nmos"\nw = 1.0\nl = 0.15\nnf = 1\n'
                      'd = "clk"\ng = "clkin"\ns = "vss"\nb = "vss"\n')
    text = netlist.read_text().replace(".subckt cancel inp inn clk vss", ".subckt cancel inp inn clkin vss")
    for side in "pn":
        text = re.sub(rf"^(R\d+ clk__{side}\w) clk ", rf"\1 clk__hub{side} ", text, flags=re.MULTILINE)
    text = text.replace(".ends", "R10 clk__hubp clk__t 10\nR11 clk__hubn clk__t 10\n"
                        "X4 clk__t clkin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends")
    netlist.write_text(text)
    rows, _ = wiring.resistance_report(netlist, sizing)
    diffusion = [row for row in rows if row[2] == "d+s"][0]
    print(diffusion)
    assert diffusion[4] == pytest.approx(parallel((30.0, 60.0, 90.0)) + 10.0)
    assert diffusion[6] == pytest.approx(diffusion[4])
