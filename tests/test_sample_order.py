"""Offset samples with the device lines in two orders."""

import pytest

from llasize import LlasizeError
from llasize.comparator import sample_order
from llasize.comparator.sample_order import reversed_devices

NETLIST = """* extracted
.subckt dtc a b vss
X0 a b vss vss nfet w=1 l=0.15
C0 a b 1f
X1 b a vss vss nfet w=2 l=0.15
R0 a a__1 5
X2 a a vss vss nfet w=3 l=0.15
.ends dtc
"""


def test_devices_reverse_and_the_rest_stays():
    lines = reversed_devices(NETLIST).splitlines()
    assert lines[2].startswith("X2 ") and lines[4].startswith("X1 ") and lines[6].startswith("X0 ")
    assert lines[3] == "C0 a b 1f" and lines[5] == "R0 a a__1 5"
    assert reversed_devices(reversed_devices(NETLIST)) == NETLIST


@pytest.mark.parametrize("text, message", [
    ("X0 a b c d nfet\n", "no subcircuit"),
    (".subckt dtc a\nX0 a a a a nfet\nX1 a a a a nfet\n", "no .ends"),
    (".subckt dtc a\nX0 a a a a nfet\n.ends\n", "fewer than two devices"),
    (".subckt dtc a\nX0 a a a a nfet\n+ w=1\nX1 a a a a nfet\n.ends\n", "continuation lines"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(LlasizeError, match=message):
        reversed_devices(text)


def test_missing_netlist_and_too_few_samples_fail(tmp_path, capsys, in_root):
    assert sample_order.main(["--netlist", str(tmp_path / "absent.spice")]) == 2
    assert "no netlist" in capsys.readouterr().err
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert sample_order.main(["--netlist", str(path), "--samples", "1", "--out", str(tmp_path / "out")]) == 2
    assert "at least two samples" in capsys.readouterr().err
