# ------------------------------------------------------------------
# test_ota_layout.py  OTA floorplan, ports and input-pair order
# ------------------------------------------------------------------
from pathlib import Path

import klayout.db as kdb
import pytest

from icefloe import otacell
from layout import ota, rows
from layout.checks import centroid
from layout.gdsout import write_gds
from layout.rows import RowError
from layout.tech import LAYERS

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "build" / "size" / "cp_integrator.json"


@pytest.fixture(scope="module")
def devices():
    if not SIZING.is_file():
        pytest.fail(f"{SIZING} is missing: make test builds it first")
    return otacell.check_sizing(otacell.read_sizing(SIZING))


@pytest.fixture(scope="module")
def drawn(devices, tmp_path_factory):
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    write_gds(ota.generate(devices), path, "ota")
    return path


# ==================================================================
# Finger arrangements
# ==================================================================
def centre(order, name):
    places = [k for k, item in enumerate(order) if item == name]
    return sum(places) / len(places)


@pytest.mark.parametrize("count", [2, 4, 6, 8, 20])
def test_common_centroid_order(count):
    order = ota.common_centroid("A", "B", count)
    assert order.count("A") == order.count("B") == count
    assert centre(order, "A") == centre(order, "B") == (2 * count - 1) / 2
    assert order == order[::-1]


def test_common_centroid_shares_drains():
    # every drain column between two fingers of one device
    assert ota.common_centroid("A", "B", 4) == list("AABBBBAA")
    assert ota.common_centroid("A", "B", 6) == list("ABBAABBAABBA")


@pytest.mark.parametrize("count", [0, 1, 3])
def test_common_centroid_refuses_odd_counts(count):
    with pytest.raises(ota.LayoutError, match="even count"):
        ota.common_centroid("A", "B", count)


def test_spread_gives_matched_devices_equal_shares():
    lines = ota.spread([[("N", 8), ("P", 8)], [("D", 2)]], 2)
    for line in lines:
        assert line.count("N") == line.count("P")
    assert sum(line.count("N") for line in lines) == 8
    assert sum(line.count("D") for line in lines) == 2


def test_spread_puts_odd_fingers_at_row_ends():
    lines = ota.spread([[("N", 4), ("P", 4)], [("D", 3)]], 1)
    assert lines[0][0] == "D"
    assert lines[0].count("D") == 3


def test_spread_refuses_unmatched_group():
    with pytest.raises(ota.LayoutError, match="differ in fingers"):
        ota.spread([[("N", 4), ("P", 6)]], 1)


def test_orient_faces_drains():
    table = {"A": {"gate": "g", "source": "s", "drain": "d"}}
    fingers = ota.orient(["A"] * 4, table)
    assert rows.columns_of(fingers, 0) == ["s", "d", "s", "d", "s"]


# ==================================================================
# Track order
# ==================================================================
def test_halves_share_a_split_track_where_they_lie_apart():
    places = {"outn": [0], "outp": [1], "foldn": [0, 1], "foldp": [0, 1]}
    nets = set(places)
    assert ota._order(nets, places, False) == ["foldn", "foldp", ("outn", "outp")]
    assert ota._order(nets, places, True) == ["foldp", "foldn", ("outn", "outp")]


def test_split_track_needs_both_halves():
    params = {"kind": "n", "body": "vss", "width": 4000, "tracks": [("foldn", "outp"), "outn"],
              "gate_tracks": ["vbn2"],
              "islands": [{"w": 1000, "l": 500, "dummies": 1,
                           "fingers": [("vbn2", "foldn", "outn")]}]}
    with pytest.raises(RowError, match="no column of outp"):
        rows.row(params)


# ==================================================================
# Drawn cell
# ==================================================================
def test_ports_are_labelled_on_their_metal(drawn):
    layout = kdb.Layout()
    layout.read(str(drawn))
    top = layout.top_cell()
    found = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.find_layer(*LAYERS[(metal, "label")])
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                assert shape.text.string not in found
                found[shape.text.string] = metal
    assert sorted(found) == sorted(otacell.PORTS)


def test_input_pair_is_common_centroid_with_end_dummies(drawn, devices):
    report = centroid.check(drawn, ("inp", "inn"))
    assert report.passed, report.reasons
    fingers = otacell.instances(devices)
    count = next(row["fingers"] for row in fingers if row["name"] == "XPAIRN")
    assert report.fingers == {"inp": count, "inn": count}
    for row in report.rows:
        assert row.order.startswith("D ") and row.order.endswith(" D")


def test_output_and_input_tracks_mirror(devices):
    plan, _ = ota.floorplan(devices)
    for params in plan:
        for entry in params["tracks"]:
            if isinstance(entry, tuple):
                assert entry in [("foldn", "foldp"), ("srcn", "srcp"), ("outn", "outp")]
    pairs = [params for params in plan if params["name"].startswith("pair")]
    assert [params["gate_tracks"] for params in pairs] == [["inp", "inn"], ["inn", "inp"]]
