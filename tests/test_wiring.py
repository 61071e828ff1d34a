"""Wiring report: capacitance per net and pair imbalance of an extracted netlist."""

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
