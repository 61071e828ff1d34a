"""Decision time and supply current per fF of added wiring capacitance."""

from pathlib import Path

import pytest

from llasize import LlasizeError
from llasize.comparator import wiring_sensitivity
from llasize.comparator.wiring_sensitivity import loaded_netlist, sensitivities

NETLIST = ".subckt dtc inp inn clk outp outn vdd vss\nM1 dip inp tail vss nfet\nM2 din inn tail vss nfet\n.ends dtc\n"


def test_capacitors_go_inside_the_subcircuit():
    text = loaded_netlist(NETLIST, ("dip", "din"), 2.5)
    body = text.split(".ends")[0]
    assert "Cadded_dip dip vss 2.5f\n" in body and "Cadded_din din vss 2.5f\n" in body


def test_net_missing_from_the_netlist_fails():
    with pytest.raises(LlasizeError, match="net ltop is not in the cell netlist"):
        loaded_netlist(NETLIST, ("ltop",), 5.0)
    # A net whose name is only part of another net's name is not there either
    with pytest.raises(LlasizeError, match="net di is not in the cell netlist"):
        loaded_netlist(NETLIST, ("di",), 5.0)


def test_netlist_without_ends_fails():
    with pytest.raises(LlasizeError, match="no .ends"):
        loaded_netlist(NETLIST.replace(".ends dtc\n", ""), ("dip",), 5.0)


def test_bad_arguments_fail(capsys):
    assert wiring_sensitivity.main(["--groups", "dip/din,nowhere"]) == 2
    assert "unknown groups nowhere" in capsys.readouterr().err
    assert wiring_sensitivity.main(["--netlist", "absent.spice"]) == 2
    assert "no cell netlist" in capsys.readouterr().err


def test_zero_added_capacitance_fails(tmp_path, root):
    with pytest.raises(LlasizeError, match="above 0 fF"):
        sensitivities(root, "dtc_sky130", root / "designs/dtc_sky130/dtc.spice", tmp_path, ["dip/din"], 0.0)


def test_figure_per_ff_holds_at_half_the_added_capacitance(tmp_path, root, monkeypatch):
    """Second simulation: 2.5 fF and 5 fF on dip and din give the same change per fF, so that the figure is
    divided by the right capacitance, and both slow the decision and raise the current. The run folders are
    given relative to the working folder, as on the command line."""
    netlist = root / "designs/dtc_sky130/dtc.spice"
    monkeypatch.chdir(tmp_path)
    _, full = sensitivities(root, "dtc_sky130", netlist, Path("full"), ["dip/din"], 5.0, jobs=2)
    _, half = sensitivities(root, "dtc_sky130", netlist, Path("half"), ["dip/din"], 2.5, jobs=2)
    print(f"dip/din per fF: {full['dip/din']} at 5 fF, {half['dip/din']} at 2.5 fF")
    for one, other in zip(full["dip/din"], half["dip/din"]):
        assert one > 0 and other > 0
        assert one == pytest.approx(other, rel=0.1)
