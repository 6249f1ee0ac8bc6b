# ------------------------------------------------------------------
# test_picture.py  floorplan PNG and outline of a GDS cell
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import matplotlib.image as mimage
import numpy as np
import pytest

from layout import picture
from layout.tech import LAYERS

ROOT = Path(__file__).parents[1]


def layer(layout, name, purpose="drawing"):
    return layout.layer(*LAYERS[(name, purpose)])


def draw_probe(path, extra_top=False):
    """A 3 x 2 um cell with an nwell, a met1 port and a met2 strap in a child."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    top.shapes(layer(layout, "nwell")).insert(kdb.Box(0, 0, 3000, 2000))
    top.shapes(layer(layout, "met1")).insert(kdb.Box(200, 200, 800, 1800))
    top.shapes(layer(layout, "met1", "label")).insert(kdb.Text("outp", kdb.Trans(500, 1000)))
    strap = layout.create_cell("strap")
    strap.shapes(layer(layout, "met2")).insert(kdb.Box(0, 0, 2000, 300))
    top.insert(kdb.CellInstArray(strap.cell_index(), kdb.Trans(500, 800)))
    if extra_top:
        spare = layout.create_cell("spare")
        spare.shapes(layer(layout, "poly")).insert(kdb.Box(0, 0, 150, 1000))
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "layout.picture", *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def colours(path):
    pixels = mimage.imread(str(path))
    return np.unique(pixels.reshape(-1, pixels.shape[-1]), axis=0)


# ==================================================================
# Picture
# ==================================================================
@pytest.mark.parametrize("width", [480, 1000])
def test_picture_has_asked_width(width, tmp_path):
    gds = draw_probe(tmp_path / "probe.gds")
    png = tmp_path / "out" / "probe.png"
    result = run(gds, png, "--width", width)
    assert result.returncode == 0, result.stderr
    assert "probe 3.000 x 2.000 um, 6.00 um2" in result.stdout
    pixels = mimage.imread(str(png))
    assert pixels.shape[1] == width
    assert len(colours(png)) > 1


def test_picture_draws_layers_and_ports(tmp_path):
    layout, cell = picture.read_cell(draw_probe(tmp_path / "probe.gds"))
    assert [name for name, *_ in picture.drawn_layers(layout, cell)] == ["nwell", "met1", "met2"]
    assert picture.port_labels(layout, cell) == [("outp", 0.5, 1.0)]


def test_named_cell_among_several_top_cells(tmp_path):
    gds = draw_probe(tmp_path / "two.gds", extra_top=True)
    png = tmp_path / "spare.png"
    result = run(gds, png, "--cell", "spare", "--width", 400)
    assert result.returncode == 0, result.stderr
    assert mimage.imread(str(png)).shape[1] == 400


# ==================================================================
# Outline
# ==================================================================
def test_outline_in_um(tmp_path):
    gds = draw_probe(tmp_path / "probe.gds")
    size = picture.cell_outline(gds)
    assert size.width == pytest.approx(3.0)
    assert size.height == pytest.approx(2.0)
    assert size.area == pytest.approx(6.0)
    strap = picture.cell_outline(gds, "strap")
    assert (strap.width, strap.height) == pytest.approx((2.0, 0.3))
    assert strap.area == pytest.approx(0.6)


def test_outline_rejects_empty_and_unknown_cells(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("hollow")
    layout.write(str(tmp_path / "hollow.gds"))
    with pytest.raises(picture.PictureError, match="holds no shapes"):
        picture.cell_outline(tmp_path / "hollow.gds")
    with pytest.raises(picture.PictureError, match="no cell 'ota'"):
        picture.cell_outline(draw_probe(tmp_path / "probe.gds"), "ota")


# ==================================================================
# Rejected input
# ==================================================================
def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    return [path], "not a GDS file"


def truncated(tmp_path):
    data = draw_probe(tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    return [path], "unreadable GDS"


def missing(tmp_path):
    return [tmp_path / "absent.gds"], "no such file"


def unknown_cell(tmp_path):
    return [draw_probe(tmp_path / "probe.gds"), "--cell", "ota"], "no cell 'ota'"


def two_tops(tmp_path):
    return [draw_probe(tmp_path / "two.gds", extra_top=True)], "2 top cells"


def narrow(tmp_path):
    return [draw_probe(tmp_path / "probe.gds"), "--width", 50], "width 50 px"


@pytest.mark.parametrize("case", [garbled, truncated, missing, unknown_cell, two_tops, narrow])
def test_command_fails_and_writes_nothing(case, tmp_path):
    arguments, message = case(tmp_path)
    out = tmp_path / "out"
    gds, *options = arguments
    result = run(gds, out / "picture.png", *options)
    assert result.returncode == 1
    assert "picture: error:" in result.stderr
    assert message in result.stderr
    assert not out.exists()
