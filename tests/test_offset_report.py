"""Offset report tests."""

import math
import shutil

import pytest

from llasize import LlasizeError
from llasize.comparator.offset_report import main, read_samples, statistics

CASES = "tests/cases/offset_samples"


def test_samples_are_grouped_by_vcm(root):
    groups = read_samples(root / CASES)
    print(groups)
    assert groups == {None: {1: 1.0, 2: 2.0, 3: 4.0}, 1.8: {1: 3.0, 2: -3.0}}


def test_sigma_against_hand_calculation(root):
    figures = statistics([1.0, 2.0, 4.0])
    print(figures)
    # Mean 7/3, squared deviations 16/9, 1/9 and 25/9 over two degrees of freedom
    assert figures["mean"] == pytest.approx(7 / 3)
    assert figures["sigma"] == pytest.approx(math.sqrt(7 / 3))
    assert statistics([3.0, -3.0])["sigma"] == pytest.approx(math.sqrt(18))


@pytest.mark.parametrize("values", [[-2.0, 5.0, 1.0], [5.0, -2.0, 1.0]])
def test_least_and_greatest_in_either_order(values):
    figures = statistics(values)
    assert (figures["least"], figures["greatest"]) == (-2.0, 5.0)


def test_one_sample_has_no_sigma():
    with pytest.raises(LlasizeError, match="needs two or more"):
        statistics([1.0])


def test_report_writes_the_table_and_histogram(root, tmp_path, capsys):
    png = tmp_path / "offset.png"
    assert main([str(root / CASES), "--png", str(png)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| corner's own | 3 | 2.33 | 1.53 | 1.00 | 4.00 |" in out
    assert "| 1.8 V | 2 | 0.00 | 4.24 | -3.00 | 3.00 |" in out
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def copy_cases(root, tmp_path):
    folder = tmp_path / "offset"
    shutil.copytree(root / CASES, folder)
    return folder


@pytest.mark.parametrize("text, message", [
    ("vos_mv = 1.0\nvos_mv = 2.0\n", "printed vos_mv 2 times"),
    ("vsearch_mv = 1.0\n", "printed vos_mv 0 times"),
    ("vos_mv = 1.0e\n", "not a number"),
    ("vos_mv = nan\n", "not a finite number"),
])
def test_garbled_sample_log_fails(root, tmp_path, text, message):
    folder = copy_cases(root, tmp_path)
    (folder / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(LlasizeError, match=message):
        read_samples(folder)
    assert main([str(folder)]) == 2


def test_missing_log_or_folder_fails(root, tmp_path):
    folder = copy_cases(root, tmp_path)
    (folder / "tt_sample_1" / "run.log").unlink()
    with pytest.raises(LlasizeError, match="has no run.log"):
        read_samples(folder)
    with pytest.raises(LlasizeError, match="not found"):
        read_samples(tmp_path / "nosuch")
    (tmp_path / "empty").mkdir()
    with pytest.raises(LlasizeError, match="holds no sample folders"):
        read_samples(tmp_path / "empty")
