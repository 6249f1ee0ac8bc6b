# ------------------------------------------------------------------
# test_centroid.py  common-centroid check on small drawn pairs
# ------------------------------------------------------------------
import random

import klayout.db as kdb
import pytest

from layout.checks import centroid
from layout.tech import LAYERS

# drawn rows (nm)
PITCH     = 500
LENGTH    = 150
WIDTH     = 1000
ENDCAP    = 130
REACH     = 600
ROW_PITCH = 4000
CONTACT   = 170
POLY_PAD  = 270
LI_PAD    = 250
BUS       = 300
SPINE     = 500

ONE_ROW    = ["DABBAD"]
CROSS_QUAD = ["DABBAD", "DBAABD"]


# ==================================================================
# Drawing
# ==================================================================
def draw(path, rows, names=centroid.NETS, shifts=None, lengths=None):
    """Rows of A and B fingers on the two nets and D floating dummies.

    A gates are contacted above their row and B gates below it, and the
    met1 buses of each net meet on a spine, left of the rows for A and
    right of them for B.
    """
    shifts, lengths = shifts or {}, lengths or {}
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")

    def add(name, x0, y0, x1, y1):
        cell.shapes(layout.layer(*LAYERS[(name, "drawing")])).insert(kdb.Box(x0, y0, x1, y1))

    def square(name, x, y, size):
        add(name, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    span = max(len(order) for order in rows) * PITCH
    left, right = -SPINE - BUS, span + SPINE + BUS
    buses = {"A": [], "B": []}
    for r, order in enumerate(rows):
        y0 = r * ROW_PITCH
        up, down = y0 + WIDTH + REACH, y0 - REACH
        add("diff", 0, y0, len(order) * PITCH, y0 + WIDTH)
        for i, kind in enumerate(order):
            length = lengths.get((r, i), LENGTH)
            x = i * PITCH + (PITCH - length) // 2 + shifts.get((r, i), 0)
            y_low, y_high = y0 - ENDCAP, y0 + WIDTH + ENDCAP
            if kind == "A":
                y_high = contact = up
            elif kind == "B":
                y_low = contact = down
            add("poly", x, y_low, x + length, y_high)
            if kind != "D":
                for name, size in (("poly", POLY_PAD), ("licon", CONTACT), ("li", LI_PAD),
                                   ("mcon", CONTACT)):
                    square(name, x + length // 2, contact, size)

        # met1 buses
        add("met1", left, up - BUS // 2, span, up + BUS // 2)
        add("met1", 0, down - BUS // 2, right, down + BUS // 2)
        buses["A"].append(up)
        buses["B"].append(down)

    # spines and labels
    a_x, b_x = left + BUS // 2, right - BUS // 2
    add("met1", left, buses["A"][0] - BUS // 2, left + BUS, buses["A"][-1] + BUS // 2)
    add("met1", right - BUS, buses["B"][-1] - BUS // 2, right, buses["B"][0] + BUS // 2)
    for name, x, y, purpose in ((names[0], a_x, buses["A"][0], "label"),
                                (names[1], b_x, buses["B"][0], "pin")):
        if name:
            text = kdb.Text(name, kdb.Trans(x, y))
            cell.shapes(layout.layer(*LAYERS[("met1", purpose)])).insert(text)

    layout.write(str(path))
    return path


def failed(report, words):
    assert not report.passed
    assert any(words in reason for reason in report.reasons), report.reasons


# ==================================================================
# Placements
# ==================================================================
def test_one_row_pair_passes(tmp_path):
    report = centroid.check(draw(tmp_path / "pair.gds", ONE_ROW))
    assert report.passed, report.reasons
    assert report.fingers == {"inp": 2, "inn": 2}
    assert report.centroids["inp"] == pytest.approx((1.5, 0.5))
    assert (report.dx, report.dy) == (0.0, 0.0)
    assert (report.width, report.length) == pytest.approx((1.0, 0.15))
    assert [row.order for row in report.rows] == ["D A B B A D"]


def test_cross_quad_passes(tmp_path):
    report = centroid.check(draw(tmp_path / "pair.gds", CROSS_QUAD))
    assert report.passed, report.reasons
    assert report.fingers == {"inp": 4, "inn": 4}
    assert [row.order for row in report.rows] == ["D A B B A D", "D B A A B D"]


@pytest.mark.parametrize("rows, words", [
    (["DAABBD"],  "centroids differ"),
    (["ABBA"],    "no dummy at its left and right end"),
    (["DABBA"],   "no dummy at its right end"),
    (["DABBBAD"], "finger counts differ: inp 2, inn 3"),
    (["DAAD"],    "inn has no gates"),
])
def test_bad_placement_fails(tmp_path, rows, words):
    failed(centroid.check(draw(tmp_path / "pair.gds", rows)), words)


@pytest.mark.parametrize("rows", [ONE_ROW, CROSS_QUAD, ["DAABBD"], ["DABBBAD"]])
def test_net_order_does_not_matter(tmp_path, rows):
    path = draw(tmp_path / "pair.gds", rows)
    forward = centroid.check(path, ("inp", "inn"))
    backward = centroid.check(path, ("inn", "inp"))
    assert forward.passed == backward.passed
    assert forward.fingers == backward.fingers
    assert forward.centroids == backward.centroids
    assert (forward.dx, forward.dy) == (-backward.dx, -backward.dy)
    swap = str.maketrans("AB", "BA")
    assert [row.order.translate(swap) for row in forward.rows] == \
           [row.order for row in backward.rows]


# A finger moved by 10 nm moves its net's centroid by 5 nm with two fingers
# a net, exactly one grid step, which still passes.
@pytest.mark.parametrize("shift, dx, passed", [(0, 0.0, True), (10, 0.005, True),
                                               (15, 0.0075, False)])
def test_grid_step_limit(tmp_path, shift, dx, passed):
    report = centroid.check(draw(tmp_path / "pair.gds", ONE_ROW, shifts={(0, 1): shift}))
    assert report.dx == pytest.approx(dx)
    assert report.passed == passed
    if not passed:
        failed(report, "centroids differ by 0.0075 um in x")


def test_unequal_gate_length_fails(tmp_path):
    report = centroid.check(draw(tmp_path / "pair.gds", ONE_ROW, lengths={(0, 1): 160}))
    assert report.dx == 0.0
    failed(report, "gate sizes differ")


# ==================================================================
# Files the check cannot use
# ==================================================================
def test_missing_file_fails(tmp_path):
    failed(centroid.check(tmp_path / "absent.gds"), "no such file")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    failed(centroid.check(path), "unreadable")


@pytest.mark.parametrize("names, missing", [((None, "inn"), "inp"), (("inp", None), "inn")])
def test_missing_label_fails(tmp_path, names, missing):
    report = centroid.check(draw(tmp_path / "pair.gds", ONE_ROW, names=names))
    failed(report, f"no label {missing}")
    assert report.fingers == {}


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "pair.gds", ONE_ROW)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    failed(centroid.check(path), "2 top cells")


# ==================================================================
# Command line
# ==================================================================
def test_command_line(tmp_path, capsys):
    path = draw(tmp_path / "pair.gds", ONE_ROW)
    assert centroid.main([str(path), "--nets", "inn", "inp"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "inn_fingers = 2" in [" ".join(line.split()) for line in lines]
    assert lines[-1] == "centroid: PASS"

    assert centroid.main([str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("centroid: FAIL (") and "no such file" in lines[-1]
