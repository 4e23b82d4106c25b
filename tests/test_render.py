"""Tests of layout/render.py on a small made-up layout."""
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import render  # noqa: E402


def test_png_keeps_the_cell_aspect(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("block")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    png = tmp_path / "block.png"
    width, height = render.render(gds, png, 400)
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert width == 400 and 190 < height < 230


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        render.render(tmp_path / "none.gds", tmp_path / "none.png")


def test_named_cell_is_rendered_alone(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("block")
    bit = layout.create_cell("bit")
    bit.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 4, 4))
    top.insert(db.DCellInstArray(bit.cell_index(), db.DTrans(0, 0)))
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 40, 4))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    width, height = render.render(gds, tmp_path / "bit.png", 200, "bit")
    assert width == 200 and 180 < height < 220


def test_unknown_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("block").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 4, 4))
    gds = tmp_path / "block.gds"
    layout.write(str(gds))
    with pytest.raises(KeyError):
        render.render(gds, tmp_path / "none.png", 200, "bit")
