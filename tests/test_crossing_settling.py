# ------------------------------------------------------------------
# test_crossing_settling.py  settling at the slow-and-cold crossing
# ------------------------------------------------------------------
import json
import math
import re

import pytest

from icefloe import clocked
from icefloe.clocked import BenchError
from icefloe.spec import load_spec
from standin import script_module
from test_block_gain import CASES, RUN, SIZING, SPEC, _outputs
from test_ota_benches import simulate

CROSSING = "ss at 1.62 V, -40 C"


def _run_module():
    return script_module("integrator_run", RUN)


# ==================================================================
# Line through the held output
# ==================================================================
def test_line_back_by_hand():
    # 10 mV at 0.4 us, 8 mV at 1.2 us: the line is 11 mV at the end of phase 1
    assert clocked.line_back([0.4e-6, 1.2e-6], [10e-3, 8e-3]) == pytest.approx(11e-3, rel=1e-12)


def test_line_back_of_a_drifting_output():
    # 225 mV drifting by 6.7 uV/us, with alternating 1 uV noise about the line
    times = [0.4e-6 + 0.1e-6 * index for index in range(9)]
    values = [0.225 + 6.7 * time + (1e-6 if index % 2 else -1e-6)
              for index, time in enumerate(times)]
    assert clocked.line_back(times, values) == pytest.approx(0.225, abs=2e-6)


@pytest.mark.parametrize("times, values, says", [
    ([0.4e-6], [0.2], "at least two"),
    ([0.4e-6, 0.5e-6], [0.2], "as many"),
    ([0.4e-6, 0.5e-6], [0.2, math.nan], "not a number"),
    ([0.5e-6, 0.5e-6], [0.2, 0.3], "same time"),
])
def test_line_back_refuses(times, values, says):
    with pytest.raises(BenchError, match=says):
        clocked.line_back(times, values)


# ==================================================================
# Condition of the run
# ==================================================================
def _sizing():
    return json.loads(SIZING.read_text())


def test_condition_is_the_sizings_crossing():
    assert clocked.condition_name(_sizing(), "ss_1v62_125c", "ss", 1.62, -40.0) == CROSSING


def test_condition_at_a_signoff_corner_is_the_corner():
    assert clocked.condition_name(_sizing(), "ss_1v62_125c", "ss", 1.62, 125.0) \
        == "ss_1v62_125c"


def test_condition_refuses_a_sizing_without_points():
    with pytest.raises(BenchError, match="common_mode.points"):
        clocked.condition_name({"common_mode": {}}, "ss_1v62_125c", "ss", 1.62, -40.0)


def test_crossing_takes_v_x_from_the_named_corner():
    spec, sizing = load_spec(SPEC), _sizing()
    point = clocked.predicted(sizing, spec, CROSSING, spec.input_cm_min, x_corner="tt")
    assert point.vx == clocked.predicted_x(sizing, "tt", spec.input_cm_min)
    assert point.vocm != clocked.predicted(sizing, spec, "tt", spec.input_cm_min).vocm


def test_crossing_without_a_v_x_corner_is_refused():
    spec = load_spec(SPEC)
    with pytest.raises(BenchError, match="x_balance"):
        clocked.predicted(_sizing(), spec, CROSSING, spec.input_cm_min)


# ==================================================================
# Bench from stand-in records
# ==================================================================
def _records(errors, shift=0.0, drop=None, off=0.0):
    """Records of both from_end runs whose error is the given share of the step,
    held output drifting by 6.7 uV/us; the first run of each starts 40 mV high,
    the second off the swing end by off; drop names a reading left out."""
    spec = load_spec(SPEC)
    sizing = _sizing()
    run = _run_module()
    records = {}
    for cm, error in zip((spec.input_cm_min, spec.input_cm_max), errors):
        point = clocked.predicted(sizing, spec, CROSSING, cm, x_corner="ss_1v62_125c")
        start, held = 0.3 + off, 0.225
        record = {"out_start": start, "out_normal": held - error / 100.0 * (held - start),
                  "out_late": held, "out_held": held + 6.7 * 1.2e-6,
                  "vx_end": point.vx, "vocm_end": point.vocm + shift}
        for index, time in enumerate(run.CROSSING_FIT):
            record[f"out_fit{index}"] = held + 6.7 * time
        if drop == "out_fit3":
            record[drop] = "0.2z5"
        elif drop:
            del record[drop]
        name = f"{clocked.end_name(cm)}_pos_from_end"
        records[name] = record
        records[f"{name}_first"] = dict(record, out_start=record["out_start"] + 0.04)
    return records


def _env(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": str(CASES / "block.spice"), "SIGNOFF_CORNER": "ss_1v62_125c",
            "SIGNOFF_VDD": "1.62", "SIGNOFF_PROCESS": "ss", "SIGNOFF_TEMP": "-40"}


def _bench(tmp_path, monkeypatch, records):
    run = _run_module()
    monkeypatch.setattr(run, "simulate", _outputs(records))
    run.crossing_settling(_env(tmp_path), [str(CASES / "pair_drawn.spice")])


def _tolerance():
    spec = load_spec(SPEC)
    return clocked.predicted(_sizing(), spec, CROSSING, spec.input_cm_min,
                             x_corner="ss_1v62_125c").tolerance


@pytest.mark.parametrize("errors, worst", [((0.0526, 0.0510), "cm020"),
                                           ((0.0510, 0.0526), "cm030")])
def test_bench_prints_the_worse_end_in_both_orders(tmp_path, capsys, monkeypatch, errors,
                                                   worst):
    _bench(tmp_path, monkeypatch, _records(errors))
    out = capsys.readouterr().out
    printed = clocked.figures(out, ("error_pct", "cm020_pos_from_end_step_mv"))
    assert printed["error_pct"] == pytest.approx(0.0526, rel=1e-4)
    assert f"worst case: {worst}_pos_from_end" in out
    assert f"condition: {CROSSING}" in out
    assert printed["cm020_pos_from_end_step_mv"] == pytest.approx(-75.0, rel=1e-6)


def test_bench_inside_the_loop_check_prints_its_figure(tmp_path, capsys, monkeypatch):
    _bench(tmp_path, monkeypatch, _records((0.05, 0.05), shift=_tolerance() - 1e-3))
    assert "error_pct =" in capsys.readouterr().out


def test_bench_with_an_open_loop_prints_no_figure(tmp_path, capsys, monkeypatch):
    # the output common mode 1 mV past the loop check
    _bench(tmp_path, monkeypatch, _records((0.05, 0.05), shift=_tolerance() + 1e-3))
    out = capsys.readouterr().out
    assert "loop open: cm020_pos_from_end: output common mode" in out
    assert "error_pct =" not in out


def test_bench_starts_the_step_at_the_swing_end(tmp_path, capsys, monkeypatch):
    _bench(tmp_path, monkeypatch, _records((0.05, 0.05), off=1.9e-3))
    out = capsys.readouterr().out
    assert clocked.figures(out, ("cm020_pos_from_end_start_v",))[
        "cm020_pos_from_end_start_v"] == pytest.approx(0.3019)
    assert "error_pct =" in out


def test_bench_with_the_step_off_the_swing_end_prints_no_figure(tmp_path, capsys,
                                                                monkeypatch):
    _bench(tmp_path, monkeypatch, _records((0.05, 0.05), off=-2.1e-3))
    out = capsys.readouterr().out
    assert "loop open: cm020_pos_from_end: the step starts at 0.2979 V" in out
    assert "error_pct =" not in out


def test_second_run_starts_lower_by_the_first_runs_walk(tmp_path, monkeypatch):
    run = _run_module()
    records, decks = _records((0.05, 0.05)), {}

    def simulate(text, folder, name):
        decks[name] = text
        return _outputs(records)(text, folder, name)
    monkeypatch.setattr(run, "simulate", simulate)
    run.crossing_settling(_env(tmp_path), [str(CASES / "pair_drawn.spice")])

    def start(name):
        line = re.search(r"^\.ic v\(voutp\)=(\S+) v\(voutn\)=(\S+)", decks[name], re.M)
        return float(line[1]) - float(line[2])
    assert start("cm020_pos_from_end_first") == pytest.approx(0.3, abs=1e-6)
    assert start("cm020_pos_from_end") == pytest.approx(0.26, abs=1e-6)


@pytest.mark.parametrize("drop", ["out_fit3", "out_fit8", "out_normal"])
def test_bench_refuses_a_garbled_record(tmp_path, monkeypatch, drop):
    with pytest.raises(BenchError):
        _bench(tmp_path, monkeypatch, _records((0.05, 0.05), drop=drop))


def test_bench_needs_the_drawn_cells():
    run = _run_module()
    with pytest.raises(SystemExit):
        run.main(["crossing_settling"])


# ==================================================================
# The row at the crossing
# ==================================================================
def test_slow_cold_crossing_holds_the_settling_row():
    # signoff judges the row on the block, which is not drawn yet, so it stands
    # pending there; this run holds the drawn cells' figure to the row
    figures = simulate("crossing_settling", "--corner", "ss_1v62_125c", "--at", "temp=-40")
    row = figures["ss_1v62_125c"]
    assert row["error_pct"] <= 0.05, row
    assert row["cm020_pos_from_end_start_v"] == pytest.approx(0.3, abs=2e-3)
