"""Layout picture rendered by KLayout from a GDS."""

import klayout.db as db
import pytest

from llasize.layout.picture import PictureError, main, render


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("box")
    top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 4000, 1000))
    top.shapes(layout.layer(66, 20)).insert(db.Box(500, -200, 700, 1200))
    layout.write(str(path))
    return path


def test_picture_has_the_aspect_of_the_cell(tmp_path):
    gds = small_gds(tmp_path / "box.gds")
    out, width, height = render("sky130", gds, tmp_path / "box.png", width=400)
    assert out.is_file() and out.stat().st_size > 0
    # 4 um wide and 1.4 um tall
    assert (width, height) == (400, 140)
    with out.open("rb") as handle:
        assert handle.read(8) == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(PictureError, match="no GDS"):
        render("sky130", tmp_path / "absent.gds", tmp_path / "out.png")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a stream file")
    assert main(["--kit", "sky130", "--gds", str(gds), "--out", str(tmp_path / "out.png")]) != 0
    assert not (tmp_path / "out.png").exists()


def test_wrong_kit_fails(tmp_path):
    gds = small_gds(tmp_path / "box.gds")
    assert main(["--kit", "nokit", "--gds", str(gds), "--out", str(tmp_path / "out.png")]) == 2
