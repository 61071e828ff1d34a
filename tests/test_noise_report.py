"""Noise report tests."""

import shutil

import pytest

from llasize import LlasizeError
from llasize.comparator import noise_report

CASES = "tests/cases/noise_run"


def test_table_of_two_corners(root):
    corners = noise_report.read_run(root / CASES)
    text = noise_report.table(corners)
    print(text)
    assert list(corners) == ["ff_hot", "tt"]
    assert "| ff_hot | 0.613 ± 0.032 |" in text
    assert "| tt | 0.439 ± 0.038 |" in text


def test_plot_is_written(root, tmp_path):
    path = tmp_path / "scurve.png"
    noise_report.plot(noise_report.read_run(root / CASES), path, "test")
    assert path.stat().st_size > 1000


def broken_copy(root, tmp_path, name, text):
    folder = tmp_path / "run"
    shutil.copytree(root / CASES, folder)
    (folder / "tt" / name).write_text(text)
    return folder


@pytest.mark.parametrize("name, text, message", [
    ("scurve_counts.csv", "level_v,ones,decisions\n0.1,3\n", "line 2 is not level,ones,decisions"),
    ("scurve_counts.csv", "level,ones\n", "does not start with the header"),
    ("scurve_counts.csv", "level_v,ones,decisions\n0.1,3,60\n", "holds 1 levels"),
    ("command.log", "vn_mv = 0.3\nvn_mv = 0.4\n", "printed vn_mv as"),
    ("command.log", "vn_mv = nan\n", "printed vn_mv as"),
])
def test_garbled_run_fails(root, tmp_path, name, text, message):
    with pytest.raises(LlasizeError, match=message):
        noise_report.read_run(broken_copy(root, tmp_path, name, text))


def test_missing_files_fail(root, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(root / CASES, folder)
    (folder / "tt" / "scurve_counts.csv").unlink()
    with pytest.raises(LlasizeError, match="has no scurve_counts.csv"):
        noise_report.read_run(folder)
    with pytest.raises(LlasizeError, match="not found"):
        noise_report.read_run(tmp_path / "absent")
