"""Command line and kit tests."""

import subprocess
import sys

import pytest

from llasize.cli import main
from llasize.kits import KitError, available_kits, device_entry, load_kit

COMMANDS = [
    ["characterise"],
    ["comparator", "--render", "designs/dtc_sky130/sizing.toml"],
    ["ladder", "--bits", "8", "--r", "50k"],
    ["signoff", "--block", "dtc"],
    ["sar"],
]

PENDING = [
    (["comparator", "--kit", "sky130", "--spec", "specs/dtc_sky130.toml"], "llasize:sizer"),
    (["ladder", "--kit", "sg13g2", "--bits", "8", "--r", "50k"], "ladder_sg13g2:*"),
    (["sar", "--kit", "sky130"], "llasize:sar-histogram"),
]


def test_kits_on_this_machine():
    print("kits:", available_kits())
    assert {"sky130", "sg13g2"} <= set(available_kits())
    assert load_kit("sg13g2")["signoff_kit"] == "ihp-sg13g2"


def test_library_refuses_unknown_kit():
    with pytest.raises(KitError) as caught:
        load_kit("nokit")
    message = str(caught.value)
    print(message)
    assert "nokit" in message and "sky130" in message and "sg13g2" in message
    assert "\n" not in message


def test_library_refuses_kit_without_pdk(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="not on this machine") as caught:
        load_kit("sky130")
    print(caught.value)


def test_pdk_root_is_expanded():
    kit = load_kit("sky130")
    assert "$PDK_ROOT" not in kit["models"]["library"]
    assert kit["models"]["library"].endswith("sky130.lib.spice")


@pytest.mark.parametrize("command", COMMANDS, ids=lambda command: command[0])
def test_cli_refuses_unknown_kit(command, in_root, capsys):
    status = main(command + ["--kit", "nokit"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "nokit" in error and "sky130" in error and "sg13g2" in error
    assert len(error.strip().splitlines()) == 1


@pytest.mark.parametrize("command, row", PENDING, ids=lambda item: item[0] if isinstance(item, list) else item)
def test_unbuilt_command_names_its_row(command, row, in_root, capsys):
    status = main(command)
    error = capsys.readouterr().err
    print(error)
    assert status == 3
    assert row in error


def test_render_of_missing_sizing_fails(in_root, capsys):
    status = main(["comparator", "--kit", "sky130", "--render", "designs/none/sizing.toml"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "designs/none/sizing.toml" in error


def test_render_for_another_kit_fails(in_root, capsys):
    status = main(["comparator", "--kit", "sg13g2", "--render", "designs/dtc_sky130/sizing.toml"])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert "is for kit sky130, not sg13g2" in error


def test_module_entry_point(in_root):
    result = subprocess.run(
        [sys.executable, "-m", "llasize", "sar", "--kit", "nokit"],
        cwd=in_root, capture_output=True, text=True,
    )
    print(result.stderr)
    assert result.returncode == 2
    assert result.stderr.startswith("llasize sar: kit 'nokit' is not on this machine")


def test_unknown_threshold_flavour_fails():
    kit = load_kit("sky130")
    assert device_entry(kit, "nmos", "lvt")["model"].endswith("nfet_01v8_lvt")
    with pytest.raises(KitError) as caught:
        device_entry(kit, "nmos", "nosuch")
    print(caught.value)
    assert "nmos_nosuch" in str(caught.value)


def test_characterise_check_runs_from_the_command_line(in_root, capsys):
    assert main(["characterise", "--kit", "sg13g2", "--check", "--jobs", "1"]) == 0
    assert "every one as committed" in capsys.readouterr().out
