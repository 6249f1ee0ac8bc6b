# ------------------------------------------------------------------
# test_pointcost.py  point cost of batch and single-point runs
# ------------------------------------------------------------------
import json
import math
from pathlib import Path

import numpy as np
import pytest

from icefloe import grid, pointcost
from icefloe.pointcost import Point, PointCostError
from standin import Spec

ROOT   = Path(__file__).parents[1]
CASES  = ROOT / "tests" / "cases" / "pointcost"
OUTPUT = CASES / "nfet_125c.out"

SPEC = Spec()

# 2 kinds, 3 temperatures, 10 lengths, 3 widths, 4 VSB, 81 VGS, 41 VDS
GRID_SIZE = 2 * 3 * 10 * 3 * 4 * 81 * 41


# ==================================================================
# Points
# ==================================================================
def test_grid_size():
    assert pointcost.grid_size(SPEC) == GRID_SIZE == 2391120


def test_points_are_fixed():
    assert pointcost.choose_points(20, SPEC) == pointcost.choose_points(20, SPEC)
    assert pointcost.choose_points(20, SPEC)[:5] == pointcost.choose_points(5, SPEC)


def test_points_lie_on_the_grid():
    axes = grid.expected(SPEC)
    points = pointcost.choose_points(200, SPEC)
    assert len(set(points)) == 200
    for point in points:
        assert point.kind in ("nfet", "pfet")
        for name in ("temp", "l", "wf", "vsb", "vgs", "vds"):
            assert getattr(point, name) in list(axes[name])


@pytest.mark.parametrize("count", [2, 3, 20])
def test_points_cover_both_kinds(count):
    kinds = [point.kind for point in pointcost.choose_points(count, SPEC)]
    assert set(kinds) == {"nfet", "pfet"}
    assert kinds[:2] == ["pfet", "nfet"]


def test_points_spread_over_every_axis():
    points = pointcost.choose_points(20, SPEC)
    for kind in ("nfet", "pfet"):
        own = [point for point in points if point.kind == kind]
        assert {point.temp for point in own} == {-40.0, 27.0, 125.0}
        assert len({point.wf for point in own}) == 3
        assert len({point.vsb for point in own}) >= 3
        assert len({point.l for point in own}) >= 6
        assert max(point.vgs for point in own) - min(point.vgs for point in own) >= 1.0
        assert max(point.vds for point in own) - min(point.vds for point in own) >= 1.0
    assert len({point.vsb for point in points}) == 4


@pytest.mark.parametrize("count", [0, -1, 2.5, "20", True, None, GRID_SIZE + 1])
def test_bad_counts_refused(count):
    with pytest.raises(PointCostError):
        pointcost.choose_points(count, SPEC)


def test_whole_small_grid_is_one_permutation(monkeypatch):
    monkeypatch.setattr(grid, "L_UM", (0.15, 0.5))
    monkeypatch.setattr(grid, "WF_UM", (1.0,))
    monkeypatch.setattr(grid, "VSB", (0.0, 0.2))
    monkeypatch.setattr(grid, "BIAS_TOP", 0.05)
    size = 2 * 3 * 2 * 1 * 2 * 3 * 2
    assert pointcost.grid_size(SPEC) == size
    points = pointcost.choose_points(size, SPEC)
    assert len(set(points)) == size
    with pytest.raises(PointCostError):
        pointcost.choose_points(size + 1, SPEC)


def test_multiplier():
    assert [pointcost.multiplier(length) for length in (2, 3, 4, 10, 41, 81)] == \
        [1, 2, 3, 7, 25, 50]


# ==================================================================
# Single points
# ==================================================================
NFET = Point("nfet", 0.5, 2.0, 27.0, 0.2, 1.0, 0.9)
PFET = Point("pfet", 1.0, 4.0, 125.0, 0.4, 0.75, 0.05)


def test_nfet_deck():
    deck = pointcost.render(NFET, SPEC, "tt", "/kit/sky130.lib.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("* point")
    assert ".lib /kit/sky130.lib.spice tt" in lines
    assert "Xdut  ddut g 0 b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 " \
           "ad=0.58 as=0.58 pd=4.58 ps=4.58" in lines
    assert "Vg  g  0  dc 1 ac 1" in lines
    assert "Vd  d  0  dc 0.9" in lines
    assert "Vb  b  0  dc -0.2" in lines
    assert "option temp=27" in lines
    assert "noise v(nsum) Vg lin 2 1 1e+06 1" in lines
    assert "let op_vdsat = @m.xdut.msky130_fd_pr__nfet_01v8[vdsat]" in lines
    assert "let noise_high = onoise.m.xdut.msky130_fd_pr__nfet_01v8[1]" in lines


def test_pfet_deck_negates_the_bias():
    deck = pointcost.render(PFET, SPEC, "ss", "/kit/sky130.lib.spice")
    lines = deck.splitlines()
    assert ".lib /kit/sky130.lib.spice ss" in lines
    assert "Xdut  ddut g 0 b sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 " \
           "ad=1.16 as=1.16 pd=8.58 ps=8.58" in lines
    assert "Vg  g  0  dc -0.75 ac 1" in lines
    assert "Vd  d  0  dc -0.05" in lines
    assert "Vb  b  0  dc 0.4" in lines
    assert "option temp=125" in lines


@pytest.mark.parametrize("point", [
    NFET._replace(kind="nmos"),
    NFET._replace(l=0.0),
    NFET._replace(wf=-1.0),
    NFET._replace(vgs=math.nan),
    NFET._replace(temp="27"),
    ("nfet", 0.5, 2.0, 27.0, 0.2, 1.0, 0.9),
])
def test_bad_points_refused(point):
    with pytest.raises(PointCostError):
        pointcost.render(point, SPEC, "tt", "/kit/sky130.lib.spice")


def test_output_read():
    values = pointcost.read_output(OUTPUT.read_text(), 125.0)
    assert values["id"] == 1.4389915166e-04
    assert values["vdsat"] == 4.4467974631e-01
    assert values["cgs"] == -3.495132172e-15
    assert values["sid"] == pytest.approx([5.9783702453e-09 ** 2, 1.8450981186e-11 ** 2])
    assert len(values) == 11


@pytest.mark.parametrize("old, new", [
    ("op_gm = 2.9935593445e-04\n", ""),
    ("noise_high = 1.8450981186e-11\n", ""),
    ("op_id = 1.4389915166e-04", "op_id = 1.43899l5166e-04"),
    ("op_id = 1.4389915166e-04", "op_id = nan"),
    ("op_vth = 6.1709504635e-01", "op_vth = "),
    ("op_cgg = 4.3762450038e-15\n", "op_cgg = 4.3762450038e-15\nop_cgg = 4.3762450038e-15\n"),
    ("freq_high = 1.0000000000e+06", "freq_high = 1.0000100000e+06"),
    ("point done\n", ""),
    ("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n\nUsing SPARSE", "Using SPARSE"),
])
def test_bad_output_refused(old, new):
    text = OUTPUT.read_text()
    assert old in text
    with pytest.raises(PointCostError):
        pointcost.read_output(text.replace(old, new), 125.0)


def test_output_at_another_temperature_refused():
    for temp in (27.0, 124.999):
        with pytest.raises(PointCostError):
            pointcost.read_output(OUTPUT.read_text(), temp)


def test_empty_output_refused():
    with pytest.raises(PointCostError):
        pointcost.read_output("", 27.0)


def test_unknown_corner_refused(tmp_path):
    with pytest.raises(PointCostError):
        pointcost.run_single(NFET, SPEC, "zz", tmp_path)
    assert not any(tmp_path.iterdir())


def test_single_point_run(tmp_path):
    values, core_seconds = pointcost.run_single(NFET, SPEC, "tt", tmp_path)
    for quantity in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "capbd", "vth", "vdsat"):
        assert math.isfinite(values[quantity])
    assert 1e-6 < values["id"] < 1e-3
    assert values["gm"] > 0 and values["gds"] > 0
    assert values["cgg"] > 0 and values["cgs"] < 0
    assert 0.3 < values["vth"] < 0.9
    low, high = values["sid"]
    assert low > high > 0
    assert 0 < core_seconds < 60


# ==================================================================
# Batch table
# ==================================================================
def test_batch_points():
    assert pointcost.batch_points(SPEC) == {
        "dc":     60 * 3 * 4 * 81 * 41,
        "noise":  60 * 3 * 2 * 41,
        "switch": 6 * 3 * 3 * 231,
    }


AXES = {"temp": [-40.0, 27.0, 125.0], "l": [0.15, 1.0], "wf": [1.0, 2.0], "vsb": [0.0, 0.2],
        "vgs": [0.0, 0.5, 1.0], "vds": [0.0, 1.0]}


def small_table(path, drop=None, value=None, shape=None):
    """A table whose entries encode their own index, for lookup checks."""
    own = tuple(len(axis) for axis in AXES.values())
    arrays = {name: np.array(axis) for name, axis in AXES.items()}
    for offset, key in enumerate(("nfet/id_w", "nfet/gm_w", "pfet/id_w", "pfet/gm_w")):
        table = np.arange(math.prod(own), dtype=np.float32).reshape(own) + 1000.0 * offset
        if shape is not None:
            table = table.reshape(shape)
        arrays[key] = table
    if value is not None:
        arrays["nfet/id_w"][0, 0, 0, 0, 0, 1] = value
    if drop is not None:
        del arrays[drop]
    np.savez(path, **arrays)
    return path


def test_table_lookup(tmp_path):
    path = small_table(tmp_path / "tt.npz")
    points = [Point("nfet", 1.0, 2.0, 27.0, 0.2, 0.5, 1.0), Point("pfet", 0.15, 1.0, -40.0,
                                                                  0.0, 0.0, 1.0)]
    found = pointcost.table_values(path, points)
    nfet = np.ravel_multi_index((1, 1, 1, 1, 1, 1), (3, 2, 2, 2, 3, 2))
    assert found[0] == {"id_w": float(nfet), "gm_w": float(nfet) + 1000.0}
    assert found[1] == {"id_w": 2001.0, "gm_w": 3001.0}


@pytest.mark.parametrize("point", [
    Point("nfet", 1.0, 2.0, 27.0, 0.2, 0.525, 1.0),
    Point("nfet", 0.5, 2.0, 27.0, 0.2, 0.5, 1.0),
    Point("nfet", 1.0, 2.0, 28.0, 0.2, 0.5, 1.0),
])
def test_off_table_point_refused(tmp_path, point):
    path = small_table(tmp_path / "tt.npz")
    with pytest.raises(PointCostError):
        pointcost.table_values(path, [point])


@pytest.mark.parametrize("change", [{"drop": "nfet/gm_w"}, {"drop": "vgs"},
                                    {"value": np.nan}, {"shape": (3, 2, 2, 2, 6)}])
def test_bad_table_refused(tmp_path, change):
    path = small_table(tmp_path / "tt.npz", **change)
    with pytest.raises(PointCostError):
        pointcost.table_values(path, [Point("nfet", 0.15, 1.0, -40.0, 0.0, 0.0, 1.0)])


def test_missing_and_garbled_table_refused(tmp_path):
    point = Point("nfet", 0.15, 1.0, -40.0, 0.0, 0.0, 1.0)
    with pytest.raises(PointCostError):
        pointcost.table_values(tmp_path / "none.npz", [point])
    garbled = tmp_path / "garbled.npz"
    garbled.write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(PointCostError):
        pointcost.table_values(garbled, [point])


def test_per_width():
    values = {"id": 2.0e-4, "gm": 1.0e-3, "gds": 1.0, "gmbs": 1.0, "cgg": 1.0, "cgs": -1.0,
              "cgd": -1.0, "capbd": 1.0, "vth": 0.5, "vdsat": 0.1}
    assert pointcost.per_width(NFET, values) == {"id_w": 1.0e-4, "gm_w": 5.0e-4}


# ==================================================================
# Agreement
# ==================================================================
EXACT = {"id_w": 1.0e-5, "gm_w": 2.0e-5}


def test_largest_difference_either_order():
    near = {"id_w": 1.0e-5 * (1 + 1e-7), "gm_w": 2.0e-5}
    far = {"id_w": 1.0e-5 * (1 + 1e-3), "gm_w": 2.0e-5 * (1 - 1e-6)}
    first = pointcost.agreement([near, far], [EXACT, EXACT])
    second = pointcost.agreement([far, near], [EXACT, EXACT])
    assert first["id_w"] == {"largest": pytest.approx(1e-3 / (1 + 1e-3)), "point": 1}
    assert second["id_w"] == {"largest": pytest.approx(1e-3 / (1 + 1e-3)), "point": 0}
    assert first["gm_w"]["point"] == 1 and second["gm_w"]["point"] == 0
    assert first["largest"] == second["largest"] == first["id_w"]["largest"]


def test_difference_of_tiny_values_against_floor():
    assert pointcost.relative_difference(0.0, 5.0e-19, 1.0e-18) == pytest.approx(0.5)
    assert pointcost.relative_difference(2.0e-18, 1.0e-18, 1.0e-18) == pytest.approx(0.5)
    assert pointcost.relative_difference(1.0, 1.0, 1.0e-18) == 0.0


@pytest.mark.parametrize("singles, batches", [
    ([], []),
    ([EXACT], []),
    ([{"id_w": 1.0e-5}], [EXACT]),
    ([{"id_w": math.nan, "gm_w": 2.0e-5}], [EXACT]),
    ([EXACT], [{"id_w": "1e-5", "gm_w": 2.0e-5}]),
    ([1.0e-5], [EXACT]),
    (None, None),
])
def test_bad_comparison_refused(singles, batches):
    with pytest.raises(PointCostError):
        pointcost.agreement(singles, batches)


def result_with(largest):
    found = {"limit": pointcost.AGREEMENT, "id_w": {"largest": 1e-8, "point": 0},
             "gm_w": {"largest": largest, "point": 3}}
    return {"agreement": found}


def test_check_limit():
    pointcost.check(result_with(pointcost.AGREEMENT * 0.99))
    with pytest.raises(PointCostError):
        pointcost.check(result_with(pointcost.AGREEMENT * 1.01))


@pytest.mark.parametrize("result", [{}, None, {"agreement": {"id_w": {"largest": 0.0}}},
                                    result_with(math.nan), result_with("0")])
def test_check_without_comparison_fails(result):
    with pytest.raises(PointCostError):
        pointcost.check(result)


# ==================================================================
# Summary
# ==================================================================
COUNTS = {"dc": 2_400_000, "noise": 14_760, "switch": 12_474}


def test_summary_against_hand_numbers():
    summary = pointcost.summarise(60.0, 80.0, COUNTS, [4.0])
    assert summary["batch"]["core_seconds_per_point"] == pytest.approx(2.5e-5)
    assert summary["single"]["core_seconds_mean"] == 4.0
    assert summary["ratio"] == pytest.approx(1.6e5)


@pytest.mark.parametrize("singles", [[3.0, 5.0], [5.0, 3.0]])
def test_summary_least_and_greatest_either_order(singles):
    summary = pointcost.summarise(60.0, 80.0, COUNTS, singles)
    assert summary["single"]["core_seconds_min"] == 3.0
    assert summary["single"]["core_seconds_max"] == 5.0
    assert summary["ratio"] == pytest.approx(1.6e5)


@pytest.mark.parametrize("batch_core, batch_wall, counts, singles", [
    (None,     80.0, COUNTS, [4.0]),
    (0.0,      80.0, COUNTS, [4.0]),
    (-60.0,    80.0, COUNTS, [4.0]),
    (math.nan, 80.0, COUNTS, [4.0]),
    ("60",     80.0, COUNTS, [4.0]),
    (60.0,     0.0,  COUNTS, [4.0]),
    (60.0,     None, COUNTS, [4.0]),
    (60.0,     80.0, {"noise": 1, "switch": 1}, [4.0]),
    (60.0,     80.0, {**COUNTS, "dc": 0}, [4.0]),
    (60.0,     80.0, {**COUNTS, "dc": 2.4e6}, [4.0]),
    (60.0,     80.0, None, [4.0]),
    (60.0,     80.0, COUNTS, []),
    (60.0,     80.0, COUNTS, None),
    (60.0,     80.0, COUNTS, [4.0, 0.0]),
    (60.0,     80.0, COUNTS, [4.0, None]),
    (60.0,     80.0, COUNTS, [-4.0]),
    (60.0,     80.0, COUNTS, [math.inf]),
])
def test_summary_refuses_bad_timing(batch_core, batch_wall, counts, singles):
    with pytest.raises(PointCostError):
        pointcost.summarise(batch_core, batch_wall, counts, singles)


def full_result():
    result = {"corner": "tt"}
    result.update(pointcost.summarise(60.0, 80.0, COUNTS, [3.0, 5.0]))
    result["batch"]["python_core_seconds"] = 5.0
    result["single"]["wall_seconds_mean"] = 4.2
    result["agreement"] = pointcost.agreement([EXACT], [EXACT])
    return result


def test_report_and_file(tmp_path):
    result = full_result()
    text = pointcost.report(result)
    assert "2400000" in text and "1.6e+05" in text and "2.500e-05" in text
    path = pointcost.write(result, tmp_path / "out" / "pointcost_tt.json")
    assert json.loads(path.read_text()) == result


def test_file_refuses_nan(tmp_path):
    result = full_result()
    result["ratio"] = math.nan
    with pytest.raises(PointCostError):
        pointcost.write(result, tmp_path / "pointcost_tt.json")


# ==================================================================
# Command
# ==================================================================
SPEC_FILE = ROOT / "specs" / "cp_integrator.toml"


@pytest.mark.parametrize("arguments", [
    ["--spec", str(SPEC_FILE), "--points", "0"],
    ["--spec", str(SPEC_FILE), "--corner", "zz"],
    ["--spec", str(CASES / "no_such.toml")],
])
def test_command_refuses_before_running(tmp_path, arguments, capsys):
    assert pointcost.main(arguments + ["--out", str(tmp_path)]) == 1
    assert "pointcost: error" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
