"""make picture (pigment_ring/picture.py): a PNG of a small GDS drawn here (met1 68/20 and poly 66/20 boxes) has the
asked width, the cell's height ratio and the kit's colours; each refusal names its field."""
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from pigment_ring.picture import PictureError, picture

MET1_BLUE = 0x0000FF    # sky130A.lyp: met1.drawing 68/20 fill #0000ff
POLY_RED = 0xFF0000     # sky130A.lyp: poly.drawing 66/20 fill #ff0000


@pytest.fixture
def gds(tmp_path: Path) -> Path:
    """cell `strip`: a 4 x 1 um met1 strip crossed by a 0.5 x 2 um poly finger, bounding box 4 x 2 um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 4000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(1000, -500, 1500, 1500))
    path = tmp_path / "strip.gds"
    layout.write(str(path))
    return path


def test_picture_width_ratio_and_kit_colours(gds: Path, tmp_path: Path):
    out = tmp_path / "pictures" / "strip.png"
    assert picture("strip", gds, out, 600) == (600, 300)
    png = lay.PixelBuffer.read_png(str(out))
    assert (png.width(), png.height()) == (600, 300)
    colours = {png.pixel(x, y) & 0xFFFFFF for x in range(png.width()) for y in range(png.height())}
    assert len(colours) > 1
    assert {MET1_BLUE, POLY_RED} <= colours


@pytest.mark.parametrize("cell, width, named", [("strip", 199, "width: 199 px"), ("strip", 8001, "width: 8001 px"),
                                                ("no_such_cell", 800, "cell: no_such_cell ")])
def test_picture_refuses(gds: Path, tmp_path: Path, cell: str, width: int, named: str):
    with pytest.raises(PictureError, match=f"^{named}"):
        picture(cell, gds, tmp_path / "x.png", width)
    assert not (tmp_path / "x.png").exists()


def test_picture_refuses_missing_gds(tmp_path: Path):
    with pytest.raises(PictureError, match="^gds: .*absent.gds does not exist"):
        picture("strip", tmp_path / "absent.gds", tmp_path / "x.png", 800)


def test_picture_refuses_without_pdk_root(gds: Path, tmp_path: Path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(PictureError, match="^PDK_ROOT: not set"):
        picture("strip", gds, tmp_path / "x.png", 800)
