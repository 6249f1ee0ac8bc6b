# ------------------------------------------------------------------
# test_block_cost.py  netlist swap and run timing of cost.py
# ------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from icefloe.clocked import BenchError
from standin import script_module

ROOT = Path(__file__).resolve().parent.parent
COST = ROOT / "benches" / "integrator" / "cost.py"

CELLS = """* cells
.subckt ota inp inn outp outn vdd vss
XTAIL tail vb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=4
.ends ota

.subckt block in out vdd vss
X1 in in out out vdd vss ota
.ends block
"""

EXTRACTED = """* ota, extracted
.subckt ota inp inn outp outn vdd vss
X0 tail vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
X1 vdd vb tail vdd sky130_fd_pr__pfet_01v8 w=2 l=1
Cw0 tail vss 1e-15
.ends ota
"""


@pytest.fixture(scope="module")
def cost():
    return script_module("block_cost", COST)


# ==================================================================
# Netlists
# ==================================================================
def test_replace_subckt_swaps_only_the_ota(cost):
    text = cost.replace_subckt(CELLS, "ota", EXTRACTED)
    assert "XTAIL" not in text and "Cw0 tail vss 1e-15" in text
    assert text.count(".subckt ota ") == 1
    assert text.endswith(".subckt block in out vdd vss\nX1 in in out out vdd vss ota\n.ends block\n")
    assert cost.instances(cost.subckt_text(text, "ota")) == 2
    assert cost.instances(cost.subckt_text(CELLS, "ota")) == 1


@pytest.mark.parametrize("body, words", [
    (EXTRACTED.replace("outn vdd vss", "outn vss vdd"), "ports differ"),
    (EXTRACTED.replace(".subckt ota", ".subckt amp").replace(".ends ota", ".ends amp"),
     "0 subcircuits named ota"),
    (EXTRACTED + EXTRACTED, "2 subcircuits named ota"),
])
def test_replace_subckt_refuses(cost, body, words):
    with pytest.raises(BenchError, match=words):
        cost.replace_subckt(CELLS, "ota", body)


# ==================================================================
# Picks
# ==================================================================
@pytest.mark.parametrize("order", [1, -1])
def test_least_in_both_orders(cost, order):
    runs = [(4.5, 4.6, {"k_ratio": 1.04}), (3.9, 4.0, {"k_ratio": 1.04}),
            (4.1, 3.8, {"k_ratio": 1.04})][::order]
    assert cost.least(runs)[0] == 3.9


def test_least_refuses_differing_figures(cost):
    with pytest.raises(BenchError, match="differ"):
        cost.least([(4.0, 4.0, {"k_ratio": 1.04}), (3.9, 4.0, {"k_ratio": 1.05})])
    with pytest.raises(BenchError, match="no run"):
        cost.least([])


# ==================================================================
# Run folders
# ==================================================================
def _run(folder, times, prepared=0.0):
    # signoff's own files of the run, written before it was queued
    folder.mkdir(parents=True)
    for name in ("cells.spice", "header.spice", "command.log.cmd"):
        (folder / name).write_text("x")
        os.utime(folder / name, (prepared, prepared))
    for index, moment in enumerate(times):
        path = folder / f"file{index}"
        path.write_text("x")
        os.utime(path, (moment, moment))


def test_bench_seconds_sums_runs(cost, tmp_path):
    spec = tmp_path / "spec"
    _run(spec / "settling" / "tt", [100.0, 140.0, 112.0], prepared=50.0)
    _run(spec / "settling" / "ss_1v62_125c", [300.0, 352.5])
    _run(spec / "supply" / "tt", [10.0, 19.0])
    found = cost.bench_seconds(spec)
    assert found["settling"] == (2, pytest.approx(92.5))
    assert found["supply"] == (1, pytest.approx(9.0))


def test_bench_seconds_refuses(cost, tmp_path):
    with pytest.raises(BenchError, match="no such folder"):
        cost.bench_seconds(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(BenchError, match="no bench folder"):
        cost.bench_seconds(tmp_path / "empty")
    _run(tmp_path / "spec" / "settling" / "tt", [5.0])
    with pytest.raises(BenchError, match="too few to time"):
        cost.bench_seconds(tmp_path / "spec")
    (tmp_path / "bare" / "supply").mkdir(parents=True)
    with pytest.raises(BenchError, match="no run folder"):
        cost.bench_seconds(tmp_path / "bare")
