"""Spec file tests."""

import shutil

import pytest

from llasize.spec import SpecError, load_spec


@pytest.fixture
def project(tmp_path, root):
    for path in ("specs/dtc_sky130.toml", "signoff/dtc_sky130.limits.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(root / path, tmp_path / path)
    return tmp_path


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_committed_spec_reads(root, kit):
    spec = load_spec(root / f"specs/dtc_{kit}.toml", root)
    print(kit, [corner.name for corner in spec.corners], [row.name for row in spec.rows])
    assert [corner.name for corner in spec.corners] == ["tt", "ss_cold", "ff_hot"]
    ss_cold = spec.corner("ss_cold")
    assert ss_cold.params["vcm"] == pytest.approx(ss_cold.vdd / 2)
    assert spec.row("offset_sigma").max == 3.0
    assert spec.row("kickback").stretch


def test_garbled_spec_fails(project):
    path = project / "specs/dtc_sky130.toml"
    path.write_text(path.read_text().replace("fclk = 1e8", "fclk = = 1e8"))
    with pytest.raises(SpecError, match="not valid TOML") as caught:
        load_spec(path, project)
    print(caught.value)


def test_missing_key_fails(project):
    path = project / "specs/dtc_sky130.toml"
    path.write_text(path.read_text().replace("fclk = 1e8\n", ""))
    with pytest.raises(SpecError, match="missing key operating.fclk") as caught:
        load_spec(path, project)
    print(caught.value)


def test_missing_corner_parameter_fails(project):
    path = project / "signoff/dtc_sky130.limits.toml"
    path.write_text(path.read_text().replace("vcm = 0.81, ", ""))
    with pytest.raises(SpecError, match="corner 'ss_cold' params.vcm") as caught:
        load_spec(project / "specs/dtc_sky130.toml", project)
    print(caught.value)


def test_missing_limits_file_fails(project):
    (project / "signoff/dtc_sky130.limits.toml").unlink()
    with pytest.raises(SpecError, match="limits file signoff/dtc_sky130.limits.toml not found") as caught:
        load_spec(project / "specs/dtc_sky130.toml", project)
    print(caught.value)


def test_limits_of_another_kit_fail(project, root):
    shutil.copy(root / "signoff/dtc_sg13g2.limits.toml", project / "signoff/dtc_sky130.limits.toml")
    with pytest.raises(SpecError, match="is for ihp-sg13g2") as caught:
        load_spec(project / "specs/dtc_sky130.toml", project)
    print(caught.value)
