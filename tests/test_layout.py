# ------------------------------------------------------------------
# test_layout.py  generated GDS against the schematic ports
# ------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from icefloe import netlist
from icefloe.cells import load_cells
from layout import mim_unit, templates, tgate
from layout.gdsout import write_gds
from layout.tech import LAYERS

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "cells"
GENERATORS = {"tgate": tgate, "mim_unit": mim_unit}
METALS = ["li", "met1", "met2", "met3", "met4"]


def schematic_ports(cell, params, kit):
    text = netlist.render(cell, params, kit)
    found = re.search(rf"^\.subckt {cell} (.+)$", text, re.MULTILINE)
    return found.group(1).split()


def build(cell, tmp_path, cells_file=ROOT / "specs" / "cells.toml"):
    kit, cells = load_cells(cells_file)
    path = tmp_path / f"{cell}.gds"
    write_gds(GENERATORS[cell].generate(cells[cell]), path, cell)
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, cells[cell], kit


def labels(layout, cell):
    """Port name -> (metal, point) for every label in the top cell."""
    found = {}
    for metal in METALS:
        index = layout.find_layer(*LAYERS[(metal, "label")])
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                name = shape.text.string
                assert name not in found, f"port {name} is labelled twice"
                found[name] = (metal, shape.text.trans.disp)
    return found


def covered(layout, cell, metal, purpose, point):
    index = layout.find_layer(*LAYERS[(metal, purpose)])
    if index is None:
        return False
    probe = kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
    return any(shape.box.contains(probe.center())
               for shape in cell.shapes(index).each_touching(probe) if shape.is_box())


# ==================================================================
# Ports and outline
# ==================================================================
@pytest.mark.parametrize("cell", sorted(GENERATORS))
def test_labels_match_schematic_ports(cell, tmp_path):
    layout, params, kit = build(cell, tmp_path)
    top = layout.top_cell()
    assert top.name == cell
    assert len(layout.top_cells()) == 1
    found = labels(layout, top)
    assert sorted(found) == sorted(schematic_ports(cell, params, kit))
    assert sorted(found) == sorted(GENERATORS[cell].PORTS)
    outline = top.bbox()
    for name, (metal, point) in found.items():
        assert outline.contains(point), f"{name} lies outside the cell"
        assert covered(layout, top, metal, "drawing", point), f"{name} is not on {metal}"
        assert covered(layout, top, metal, "pin", point), f"{name} has no pin shape"


@pytest.mark.parametrize("cells_file", [ROOT / "specs" / "cells.toml", CASES / "odd_fingers.toml"],
                         ids=["project", "odd_fingers"])
def test_tgate_outline(cells_file, tmp_path):
    # width: gate pad (0.39) + finger row + nwell (0.18); height: ptap with
    # implant, nmos row, gate straps, pmos row, ntap with nwell
    layout, params, _ = build("tgate", tmp_path, cells_file)
    pitch = 0.43
    row = 2 * 0.125 + (params["fingers"] + 2 * params["dummies"]) * pitch
    width = 0.39 + row + 0.18
    fingers = params["fingers"]
    height = (0.125 + 0.41 + 0.68) + params["wn"] / fingers + 1.3 \
        + params["wp"] / fingers + (0.68 + 0.41 + 0.18)
    box = layout.top_cell().dbbox()
    assert box.width() == pytest.approx(width, abs=1e-6)
    assert box.height() == pytest.approx(height, abs=1e-6)


def test_mim_outline(tmp_path):
    # bottom plate 0.3 um around the capm top plate
    layout, params, _ = build("mim_unit", tmp_path)
    box = layout.top_cell().dbbox()
    assert box.width() == pytest.approx(params["w"] + 0.6, abs=1e-6)
    assert box.height() == pytest.approx(params["l"] + 0.6, abs=1e-6)
    capm = layout.find_layer(*LAYERS[("capm", "drawing")])
    plate = kdb.Region(layout.top_cell().begin_shapes_rec(capm))
    assert plate.area() * layout.dbu ** 2 == pytest.approx(params["w"] * params["l"])


def strap_columns(layout):
    """Via1 x positions on the lower (a) and upper (b) met2 strap."""
    index = layout.find_layer(*LAYERS[("via1", "drawing")])
    vias = [shape.box.center() for shape in layout.top_cell().shapes(index).each()]
    rows = sorted({point.y for point in vias})
    assert len(rows) == 2
    return [sorted(point.x for point in vias if point.y == row) for row in rows]


@pytest.mark.parametrize("case, a_columns, b_columns, dummies", [
    ("good",        [0, 2],       [1],       []),
    ("odd_fingers", [0, 1, 3],    [2, 4, 5], ["XMND1 a vss a vss", "XMPD1 a vdd a vdd",
                                              "XMND2 b vss b vss", "XMPD2 b vdd b vdd"]),
])
def test_columns_follow_the_fingers(case, a_columns, b_columns, dummies, tmp_path):
    # an end dummy takes the net of the column beside it, so it is shorted
    layout, params, kit = build("tgate", tmp_path, CASES / f"{case}.toml")
    pitch = 150 + 280
    a_vias, b_vias = strap_columns(layout)
    first = min(a_vias + b_vias)
    assert [(x - first) // pitch for x in a_vias] == a_columns
    assert [(x - first) // pitch for x in b_vias] == b_columns
    text = netlist.render("tgate", params, kit)
    found = [" ".join(line.split()[:5]) for line in text.splitlines()
             if line.startswith(("XMND", "XMPD"))]
    assert found == dummies


# ==================================================================
# Rejected input
# ==================================================================
def test_unequal_lengths_rejected():
    _, cells = load_cells(ROOT / "specs" / "cells.toml")
    with pytest.raises(ValueError, match="ln and lp must be equal"):
        tgate.generate(dict(cells["tgate"], lp=0.18))


def test_template_limits():
    with pytest.raises(ValueError, match="dummies"):
        templates.mos(dict(kind="n", w=1000, l=150, nf=2, dummies=2))
    with pytest.raises(ValueError, match="too narrow"):
        templates.mos(dict(kind="n", w=285, l=150, nf=1, dummies=0))
    with pytest.raises(ValueError, match="kind"):
        templates.mos(dict(kind="x", w=1000, l=150, nf=1, dummies=0))
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        templates.mos(dict(kind="n", w=1002, l=150, nf=1, dummies=0))


def test_writer_rejects_unknown_layer_and_empty_shape(tmp_path):
    design = Design(name="bad", libname="icefloe")
    design.append(Rect(xy=[[0, 0], [100, 100]], layer=["met9", "drawing"]))
    with pytest.raises(KeyError, match="met9"):
        write_gds(design, tmp_path / "bad.gds")
    design = Design(name="flat", libname="icefloe")
    design.append(Rect(xy=[[0, 0], [100, 0]], layer=["met1", "drawing"]))
    with pytest.raises(ValueError, match="zero-area"):
        write_gds(design, tmp_path / "flat.gds")


@pytest.mark.parametrize("case", ["nokit", "not_toml"])
def test_command_fails_and_writes_nothing(case, tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "layout", "--cells", str(CASES / f"{case}.toml"),
         "--out", str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1
    assert "error:" in result.stderr
    assert list(tmp_path.iterdir()) == []
