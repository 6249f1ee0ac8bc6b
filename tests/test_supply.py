# ------------------------------------------------------------------
# test_supply.py  predicted OTA supply current by branch
# ------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from icefloe.sizing import commonmode, method, supply
from icefloe.sizing.corners import Corner, signoff_corners
from icefloe.sizing.method import SizingError

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "size" / "cp_integrator.json"
TT = Corner("tt", "tt", 1.8, 27.0, "nominal")


def _branches(**changes):
    branches = {"tail": 16.8, "sources": 19.7, "replica_feed": 2.3, "tail_diode": 1.05,
                "source_diode": 1.05, "pcas_diode": 1.01, "ncas_feed": 3.13}
    branches.update(changes)
    return branches


def _scaled(table, total):
    """The sizing's supply table with every branch scaled so that the worst corner
    draws total uA. The scale is stepped down by one unit in the last place while
    rounding leaves the branch sum above total, so that a table at the limit is at
    it and not a rounding error past it."""
    _, worst = supply.worst_supply(table)
    scale = total / worst

    def build(scale):
        return {name: dict(row, branches_ua={branch: value * scale for branch, value
                                             in row["branches_ua"].items()},
                           total_ua=row["total_ua"] * scale)
                for name, row in table.items()}
    while supply.worst_supply(build(scale))[1] > total:
        scale = math.nextafter(scale, 0.0)
    return build(scale)


# ==================================================================
# Branch sum
# ==================================================================
def test_branch_sum_by_hand():
    assert supply.branch_sum(_branches()) == pytest.approx(
        16.8 + 19.7 + 2.3 + 1.05 + 1.05 + 1.01 + 3.13, rel=1e-12)


@pytest.mark.parametrize("name", supply.BRANCHES)
def test_branch_sum_refuses_a_missing_branch(name):
    branches = _branches()
    del branches[name]
    with pytest.raises(SizingError, match=f"no current of the branch {name}"):
        supply.branch_sum(branches)


@pytest.mark.parametrize("value", ["3.1 uA", None, True, math.nan, math.inf, -0.1])
def test_branch_sum_refuses_a_garbled_current(value):
    with pytest.raises(SizingError, match="ncas_feed current"):
        supply.branch_sum(_branches(ncas_feed=value))


def test_branch_sum_refuses_an_unknown_branch_and_no_table():
    with pytest.raises(SizingError, match="unknown branch mirror_extra"):
        supply.branch_sum(_branches(mirror_extra=1.0))
    with pytest.raises(SizingError, match="not a table"):
        supply.branch_sum([16.8, 19.7])


# ==================================================================
# Worst corner
# ==================================================================
@pytest.mark.parametrize("order", [("tt", "fs_1v98_125c"), ("fs_1v98_125c", "tt")])
def test_worst_corner_in_both_orders(order):
    totals = {"tt": _branches(tail=16.8), "fs_1v98_125c": _branches(tail=18.1)}
    table = {name: {"vx": 0.0, "branches_ua": totals[name]} for name in order}
    corner, total = supply.worst_supply(table)
    assert corner == "fs_1v98_125c"
    assert total == pytest.approx(supply.branch_sum(totals["fs_1v98_125c"]))


def test_worst_corner_of_no_corner_fails():
    with pytest.raises(SizingError, match="no corner"):
        supply.worst_supply({})


def test_corner_supply_takes_the_greater_vx_end():
    corner = TT
    rows = [{"condition": "tt", "vx": 0.2, "supply_ua": _branches(tail=16.7)},
            {"condition": "tt", "vx": 0.0, "supply_ua": _branches(tail=16.8)}]
    for ordered in (rows, rows[::-1]):
        table = supply.corner_supply(ordered, [corner])
        assert table["tt"]["vx"] == 0.0
        assert table["tt"]["total_ua"] == pytest.approx(supply.branch_sum(_branches(tail=16.8)))


def test_corner_supply_needs_both_vx_ends():
    corner = TT
    with pytest.raises(SizingError, match="1 of the two V_X ends predicted at tt"):
        supply.corner_supply([{"condition": "tt", "vx": 0.2, "supply_ua": _branches()}],
                             [corner])


# ==================================================================
# Limit of the sizing
# ==================================================================
@pytest.mark.parametrize("total, refused", [(50.99, False), (51.0, False), (51.01, True)])
def test_supply_limit_edge(sized, total, refused):
    # the sizing's own supply table, scaled so that its worst corner draws total
    _, _, _, result = sized
    table = _scaled(result["supply"]["corners"], total)
    reason = supply.supply_refusal(table)
    assert (reason is not None) is refused
    if refused:
        corner, _ = supply.worst_supply(table)
        assert reason.startswith("supply:") and corner in reason and "51.00 uA" in reason


def test_sized_supply_is_held(sized):
    spec, _, _, result = sized
    table = result["supply"]["corners"]
    assert set(table) == {corner.name for corner in signoff_corners(spec)}
    for row in table.values():
        assert row["total_ua"] == pytest.approx(supply.branch_sum(row["branches_ua"]))
    corner, total = result["supply"]["worst"]
    assert total == max(row["total_ua"] for row in table.values())
    assert total <= method.SUPPLY_LIMIT * 1e6
    assert table[corner]["total_ua"] == total


def test_json_supply_with_a_branch_dropped_fails():
    data = json.loads(SIZING.read_text())
    row = data["supply"]["corners"]["tt"]
    assert supply.branch_sum(row["branches_ua"]) == pytest.approx(row["total_ua"])
    del row["branches_ua"]["replica_feed"]
    with pytest.raises(SizingError, match="replica_feed"):
        supply.branch_sum(row["branches_ua"])
    row["branches_ua"]["replica_feed"] = "2.2"
    with pytest.raises(SizingError, match="replica_feed"):
        supply.branch_sum(row["branches_ua"])


def test_bias_point_branches_are_every_supply_branch(sized):
    spec, tables, _, result = sized
    tt = commonmode.Condition("tt", "tt", spec.temp_nominal, spec.supply_nominal)
    bias = commonmode.bias_point(tables, spec, tt, result["devices"], 0.0)
    assert tuple(bias["branches"]) == supply.BRANCHES
    # the tail and the top sources carry about their design currents at tt
    devices = result["devices"]
    assert bias["branches"]["tail"] == pytest.approx(devices["tail"].current, rel=0.1)
    assert bias["branches"]["sources"] == pytest.approx(2 * devices["source"].current, rel=0.1)


# ==================================================================
# Replica choice
# ==================================================================
def test_replica_choice_is_the_least_supply_that_fits(sized):
    _, _, _, result = sized
    options = result["supply"]["replica_options"]
    chosen = [option for option in options if option["chosen"]]
    assert len(chosen) == 1 and chosen[0]["miss"] is None
    fitting = [option for option in options if option["miss"] is None]
    assert chosen[0]["supply_ua"] == min(option["supply_ua"] for option in fitting)
    assert chosen[0]["supply_ua"] == pytest.approx(result["supply"]["worst"][1], rel=1e-12)
    for option in options:
        if option["feed_ua"] < chosen[0]["feed_ua"]:
            assert option["miss"], option
    # less feed, less supply
    ordered = sorted(options, key=lambda option: option["feed_ua"])
    supplies = [option["supply_ua"] for option in ordered]
    assert supplies == sorted(supplies)
