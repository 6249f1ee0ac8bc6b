# ------------------------------------------------------------------
# test_block_gain.py  OTA gain at the block's operating point
# ------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import pytest

from icefloe import clocked
from icefloe.clocked import BenchError
from icefloe.spec import load_spec
from standin import script_module

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "block_gain"
SIZING = ROOT / "build" / "size" / "cp_integrator.json"
SPEC = ROOT / "specs" / "cp_integrator.toml"
RUN = ROOT / "benches" / "integrator" / "run.py"
DECK = ROOT / "benches" / "dc_gain.sp"


def _case(name):
    return (CASES / name).read_text()


def _run_module():
    return script_module("integrator_run", RUN)


# ==================================================================
# Drawn cells in the block's netlist
# ==================================================================
def test_swap_puts_the_drawn_cell_in_place():
    text = clocked.swap_cells(_case("block.spice"), {"pair_drawn.spice": _case("pair_drawn.spice")})
    names = [row[0] for row in clocked.subcircuits(text, "swapped")]
    assert names == ["leaf", "pair", "top"]
    assert "Cw0 out vss 2f" in text and "X1 inp out leaf" not in text
    assert "* pair as drawn, from pair_drawn.spice" in text


def test_swap_keeps_the_continued_ports():
    # the schematic's port list runs on over a continuation line
    rows = clocked.subcircuits(_case("block.spice"), "block")
    assert rows[1][:2] == ("pair", ["inp", "inn", "out", "vdd", "vss"])


@pytest.mark.parametrize("case, says", [
    ("pair_ports_swapped.spice", "ports of pair are inn inp"),
    ("two_cells.spice", "2 subcircuits, expected one"),
    ("unclosed.spice", "has no .ends"),
    ("unknown.spice", "0 subcircuits named mirror"),
])
def test_swap_refuses(case, says):
    with pytest.raises(BenchError, match=says):
        clocked.swap_cells(_case("block.spice"), {case: _case(case)})


def test_swap_refuses_a_missing_file(tmp_path):
    run = _run_module()
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(CASES / "block.spice")}
    with pytest.raises(BenchError, match="cannot read the drawn cell"):
        run.drawn_netlist(env, [str(CASES / "no_such_cell.spice")])


# ==================================================================
# Gain deck
# ==================================================================
def test_gain_deck_at_the_benchs_own_point_is_the_dc_gain_bench():
    # with the sizing's vcmo and V_X ends the copy differs from the dc_gain
    # testbench by its two includes only
    sizing = json.loads(SIZING.read_text())
    deck = DECK.read_text()
    ends = sizing["ports"]["vx_range"]
    text = clocked.gain_deck(deck, "header.spice", "drawn.spice", sizing["common_mode"]["vcmo"],
                             [max(ends), min(ends)])
    lines = text.splitlines()
    assert lines[1:3] == [".include header.spice", ".include drawn.spice"]
    assert [lines[0]] + lines[3:] == deck.splitlines()


def test_gain_deck_moves_the_common_mode_and_v_x():
    text = clocked.gain_deck(DECK.read_text(), "h.spice", "n.spice", 0.7019, [0.19644, 0.0294])
    assert re.search(r"^Vcmo  vcmo 0 dc 0.7019$", text, flags=re.MULTILINE)
    assert "let vx_ends[0] = 0.19644" in text and "let vx_ends[1] = 0.0294" in text


@pytest.mark.parametrize("damage, says", [
    (lambda deck: deck.replace("Vcmo  vcmo 0 dc", "Vcm  vcmo 0 dc"), "0 lines of the vcmo"),
    (lambda deck: deck + "Vcmo  vcmo 0 dc 0.7\n", "2 lines of the vcmo"),
    (lambda deck: deck.replace("let vx_ends[1] = 0", "let vx_end[1] = 0"), "V_X level 1"),
])
def test_gain_deck_refuses_a_changed_deck(damage, says):
    with pytest.raises(BenchError, match=says):
        clocked.gain_deck(damage(DECK.read_text()), "h", "n", 0.75, [0.2, 0.0])


@pytest.mark.parametrize("vcmo, ends", [(math.nan, [0.2, 0.0]), (0.75, [0.2]),
                                        (0.75, [0.2, math.inf])])
def test_gain_deck_refuses_a_bad_point(vcmo, ends):
    with pytest.raises(BenchError, match="must be three numbers"):
        clocked.gain_deck(DECK.read_text(), "h", "n", vcmo, ends)


@pytest.mark.parametrize("order", [clocked.SWING_GAINS, clocked.SWING_GAINS[::-1]])
def test_least_in_both_orders(order):
    values = {"gain_top_low_db": 61.4, "gain_top_high_db": 59.9, "gain_bottom_low_db": 60.1,
              "gain_bottom_high_db": 73.0}
    assert clocked.least(values, list(order)) == ("gain_top_high_db", 59.9)
    values["gain_bottom_high_db"] = 59.8
    assert clocked.least(values, list(order)) == ("gain_bottom_high_db", 59.8)


def test_least_needs_every_number():
    with pytest.raises(BenchError, match="no value for gain_top_high_db"):
        clocked.least({"gain_top_low_db": 60.0}, ["gain_top_low_db", "gain_top_high_db"])
    with pytest.raises(BenchError, match="no number for gain_top_low_db"):
        clocked.least({"gain_top_low_db": math.nan}, ["gain_top_low_db"])


# ==================================================================
# Bench from stand-in records
# ==================================================================
def _outputs(records):
    """A stand-in simulate that prints one record of lines a run name."""
    def simulate(text, folder, name):
        record = records[name]
        if isinstance(record, str):
            return record
        return "\n".join(f"{key} = {value}" for key, value in record.items()) + "\n"
    return simulate


def _tolerance():
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    return clocked.predicted(sizing, spec, "fs_1v98_125c", spec.input_cm_min).tolerance


def _records(shift=0.0, gains=None):
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    records = {}
    for cm in (spec.input_cm_min, spec.input_cm_max):
        point = clocked.predicted(sizing, spec, "fs_1v98_125c", cm)
        records[f"{clocked.end_name(cm)}_block"] = {
            "vocm_kick": point.vocm, "vocm_first": point.vocm, "vocm_second": point.vocm,
            "vocm_end": point.vocm + shift, "vx_end": point.vx}
    records["dc_gain_block"] = gains if gains is not None else {
        "gain_top_low_db": 61.385, "gain_top_high_db": 61.3849, "gain_bottom_low_db": 60.5545,
        "gain_bottom_high_db": 60.5544, "gain_db": 60.5544}
    return records


def _env(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": str(CASES / "block.spice"), "SIGNOFF_CORNER": "fs_1v98_125c",
            "SIGNOFF_VDD": "1.98"}


def _bench(tmp_path, monkeypatch, records):
    run = _run_module()
    monkeypatch.setattr(run, "simulate", _outputs(records))
    run.block_gain(_env(tmp_path), [str(CASES / "pair_drawn.spice")])


def test_bench_prints_the_least_swing_gain(tmp_path, capsys, monkeypatch):
    # the output common mode 1 mV inside the loop check
    _bench(tmp_path, monkeypatch, _records(shift=-(_tolerance() - 1e-3)))
    out = capsys.readouterr().out
    printed = clocked.figures(out, ("gain_db", "vcmo_v", "cm020_vocm_v"))
    assert printed["gain_db"] == pytest.approx(60.5544)
    assert "least: gain_bottom_high_db" in out
    assert printed["vcmo_v"] == pytest.approx(printed["cm020_vocm_v"])
    assert "* pair as drawn" in (tmp_path / "drawn.spice").read_text()


def test_bench_with_an_open_block_loop_prints_no_gain(tmp_path, capsys, monkeypatch):
    # the output common mode 1 mV past 4 sigma and 2 mV from the prediction
    _bench(tmp_path, monkeypatch, _records(shift=-(_tolerance() + 1e-3)))
    out = capsys.readouterr().out
    assert "loop open: cm020_block: output common mode" in out
    assert "gain_db =" not in out


def test_bench_with_an_open_gain_loop_prints_no_gain(tmp_path, capsys, monkeypatch):
    line = "loop open: output common mode misses vcmo 0.72 V by 0.03 V at vx 0.2 V\n"
    _bench(tmp_path, monkeypatch, _records(gains=line))
    out = capsys.readouterr().out
    assert line.strip() in out and "gain_db =" not in out


@pytest.mark.parametrize("gains", [
    {"gain_top_low_db": 61.4, "gain_top_high_db": 61.4, "gain_bottom_low_db": 60.6},
    {"gain_top_low_db": 61.4, "gain_top_high_db": "6l.4", "gain_bottom_low_db": 60.6,
     "gain_bottom_high_db": 60.6},
])
def test_bench_refuses_a_bad_gain_record(tmp_path, monkeypatch, gains):
    with pytest.raises(BenchError):
        _bench(tmp_path, monkeypatch, _records(gains=gains))
