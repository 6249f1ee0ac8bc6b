# ------------------------------------------------------------------
# test_clocked.py  clocks, cases and picks of the integrator benches
# ------------------------------------------------------------------
from pathlib import Path

import jinja2
import pytest

from icefloe import clocked
from icefloe.clocked import BenchError
from icefloe.sizing.method import NON_OVERLAP
from icefloe.spec import load_spec

ROOT = Path(__file__).parents[1]
PERIOD = 1 / 2.56e6
HIGH = 1.8


@pytest.fixture(scope="module")
def spec():
    return load_spec(ROOT / "specs" / "cp_integrator.toml")


def edges(cycles=3, hold=0.0):
    """50 % crossings of every rendered clock, read back from its PWL text."""
    waves = clocked.read_pwl(clocked.clock_sources(cycles, PERIOD, HIGH, hold))
    return {name: clocked.crossings(points, HIGH / 2) for name, points in waves.items()}


def high_spans(crossed):
    """(rise, fall) pairs; a wave that starts high opens with a fall."""
    times = [time for time, _ in crossed]
    if crossed[0][1] < 0:
        times = [0.0] + times
    return list(zip(times[::2], times[1::2]))


# ==================================================================
# Clocks
# ==================================================================
def test_every_phase_and_complement_is_rendered():
    found = edges()
    assert sorted(found) == sorted(f"{name}{suffix}" for name in clocked.PHASES
                                   for suffix in ("", "b"))


def test_complements_cross_with_their_phase():
    found = edges()
    for name in clocked.PHASES:
        assert [time for time, _ in found[name]] == pytest.approx(
            [time for time, _ in found[name + "b"]], abs=1e-15)
        assert [sense for _, sense in found[name]] == [-sense for _, sense in found[name + "b"]]


def test_phases_keep_two_ns_inside_each_half_period():
    found = edges()
    one, two = high_spans(found["phi1"]), high_spans(found["phi2"])
    for rise, fall in one:
        assert fall - rise == pytest.approx(PERIOD / 2 - 2 * NON_OVERLAP, abs=1e-12)
    for (two_rise, two_fall), (one_rise, one_fall) in zip(two[1:], one[1:]):
        assert one_rise - two_fall == pytest.approx(2 * NON_OVERLAP, abs=1e-12)
    for (one_rise, one_fall), (two_rise, _) in zip(one, two[1:]):
        assert two_rise - one_fall == pytest.approx(2 * NON_OVERLAP, abs=1e-12)


def test_no_two_phases_overlap():
    found = edges()
    for first in ("phi1", "phi1a"):
        for second in ("phi2", "phi2a"):
            for a0, a1 in high_spans(found[first]):
                for b0, b1 in high_spans(found[second]):
                    assert a1 <= b0 - 2 * NON_OVERLAP + 1e-12 or b1 <= a0 - 2 * NON_OVERLAP + 1e-12


def test_advanced_phases_open_first():
    found = edges()
    for name in ("phi1", "phi2"):
        main, advanced = high_spans(found[name]), high_spans(found[name + "a"])
        for (rise, fall), (rise_a, fall_a) in zip(main, advanced):
            assert rise_a == pytest.approx(rise, abs=1e-15)
            assert fall - fall_a == pytest.approx(clocked.ADVANCE, abs=1e-12)


def test_phase_two_is_high_at_the_operating_point():
    waves = clocked.read_pwl(clocked.clock_sources(2, PERIOD, HIGH))
    assert waves["phi2"][0] == (0.0, HIGH)
    assert waves["phi1"][0] == (0.0, 0.0)


def test_hold_stretches_only_the_last_phase_one():
    normal, held = high_spans(edges(3)["phi1"]), high_spans(edges(3, 20 * PERIOD)["phi1"])
    flat = lambda spans: [time for span in spans for time in span]
    assert flat(normal[:2]) == pytest.approx(flat(held[:2]), abs=1e-15)
    assert held[2][1] - held[2][0] == pytest.approx(20 * PERIOD, abs=1e-12)


def test_end_of_phase_one_is_before_the_advanced_edge():
    spans = clocked.phase_intervals(3, PERIOD)["phi1a"]
    assert clocked.end_of_phase1(3, PERIOD) == pytest.approx(spans[2][1] - clocked.EDGE)
    assert clocked.end_of_phase1(3, PERIOD, cycle=1) == pytest.approx(spans[1][1] - clocked.EDGE)


def test_clock_refuses_no_cycles():
    with pytest.raises(BenchError, match="at least one"):
        clocked.clock_sources(0, PERIOD, HIGH)


def test_garbled_pwl_is_refused():
    with pytest.raises(BenchError, match="odd count"):
        clocked.read_pwl("Vphi1 phi1 0 pwl(0 0 1n)\n")


# ==================================================================
# Settling cases
# ==================================================================
def test_twelve_cases_over_both_ends_and_signs(spec):
    cases = clocked.settling_cases(spec)
    assert len(cases) == 12
    assert len({case.name for case in cases}) == 12
    assert {case.input_cm for case in cases} == {spec.input_cm_min, spec.input_cm_max}
    assert {case.sign for case in cases} == {1, -1}


def test_cases_step_by_the_largest_step_inside_the_swing(spec):
    for case in clocked.settling_cases(spec):
        step = case.step(spec)
        assert abs(step) == pytest.approx(spec.coefficient * spec.largest_step)
        # zero input moves no charge, the step input is the largest step from it
        assert case.zero_input(spec) - case.step_input(spec) == pytest.approx(
            case.sign * spec.largest_step)
        assert step == pytest.approx(spec.coefficient * (case.step_input(spec) - case.zero_input(spec)))
        end = case.start + step
        assert abs(case.start) <= spec.output_swing + 1e-12
        assert abs(end) <= spec.output_swing + 1e-12


def test_cases_reach_both_ends_of_the_swing(spec):
    ends = {round(case.start + case.step(spec), 6) for case in clocked.settling_cases(spec)}
    starts = {round(case.start, 6) for case in clocked.settling_cases(spec)}
    assert spec.output_swing in ends | starts and -spec.output_swing in ends | starts
    assert {spec.output_swing, -spec.output_swing} <= ends
    assert 0.0 in starts


def test_reference_pins_stay_about_one_common_mode(spec):
    for case in clocked.settling_cases(spec):
        assert abs(case.reference(spec)) == spec.reference


# ==================================================================
# Picks and errors
# ==================================================================
NAMES = ["first", "second", "third"]


@pytest.mark.parametrize("values, worst", [
    ({"first": 0.01, "second": 0.04, "third": 0.02}, "second"),
    ({"first": 0.04, "second": 0.01, "third": 0.02}, "first"),
    ({"first": 0.02, "second": 0.01, "third": 0.04}, "third"),
])
def test_worst_case_in_any_order(values, worst):
    assert clocked.worst_case(values, NAMES) == (worst, values[worst])


def test_missing_case_voids_the_figure():
    with pytest.raises(BenchError, match="no value for third"):
        clocked.worst_case({"first": 0.01, "second": 0.04}, NAMES)


def test_garbled_case_voids_the_figure():
    with pytest.raises(BenchError, match="no number for second"):
        clocked.worst_case({"first": 0.01, "second": float("nan"), "third": 0.0}, NAMES)


@pytest.mark.parametrize("normal, held, start, error", [
    (-0.0749, -0.0750, 0.0, 0.1333),
    (0.0751, 0.0750, 0.0, 0.1333),
    (0.2249, 0.2250, 0.3, 0.1333),
])
def test_settling_error_of_either_sign(normal, held, start, error):
    assert clocked.settling_error(normal, held, start) == pytest.approx(error, rel=1e-3)


def test_settling_error_refuses_no_step():
    with pytest.raises(BenchError, match="too small"):
        clocked.settling_error(0.1, 0.1, 0.1)


# ==================================================================
# Printed figures and loop check
# ==================================================================
def test_figures_need_every_name_once():
    text = "out_start = 0.001\nout_held = -0.07\n"
    assert clocked.figures(text, ["out_start", "out_held"]) == {"out_start": 0.001,
                                                                 "out_held": -0.07}
    with pytest.raises(BenchError, match="not printed: out_normal"):
        clocked.figures(text, ["out_start", "out_normal"])
    with pytest.raises(BenchError, match="printed twice"):
        clocked.figures(text + "out_held = 1\n", ["out_held"])
    with pytest.raises(BenchError, match="not a number"):
        clocked.figures("out_held = 1.2.3\n", ["out_held"])


def test_loop_check_just_inside_and_just_past():
    point = clocked.Predicted(vx=0.2, vocm=0.76, cmfb=0.77, sigma=1e-3)
    allowed = point.tolerance
    assert allowed == pytest.approx(6e-3)
    assert clocked.loop_check(point, 0.2 + allowed - 1e-5, 0.76) == []
    assert clocked.loop_check(point, 0.2, 0.76 - allowed + 1e-5) == []
    assert "V_X" in clocked.loop_check(point, 0.2 + allowed + 1e-5, 0.76)[0]
    assert "output common mode" in clocked.loop_check(point, 0.2, 0.76 - allowed - 1e-5)[0]
    assert "not a number" in clocked.loop_check(point, float("nan"), 0.76)[0]


def test_prediction_comes_from_the_sizing(spec):
    sizing = clocked.read_sizing(ROOT / "build" / "size" / "cp_integrator.json")
    rows = {(row["condition"], row["input_cm"]): row for row in sizing["x_balance"]}
    for input_cm, ideal in zip((spec.input_cm_min, spec.input_cm_max),
                               sizing["ports"]["vx_range"]):
        point = clocked.predicted(sizing, spec, "tt", input_cm)
        row = rows[("tt", input_cm)]
        assert point.vx == pytest.approx(row["vx"])
        assert row["vx_ideal"] == pytest.approx(ideal)
        assert point.vx - ideal == pytest.approx((row["junction_mv"] + row["charge_mv"]) * 1e-3)
    with pytest.raises(BenchError, match="no common-mode point at nokit"):
        clocked.predicted(sizing, spec, "nokit", spec.input_cm_min)
    with pytest.raises(BenchError, match="no common-mode point at tt and V_X"):
        clocked.predicted(sizing, spec, "tt", 0.25)


def _without_x(sizing, corner, change):
    rows = []
    for row in sizing["x_balance"]:
        if row["condition"] == corner:
            row = change(dict(row))
            if row is None:
                continue
        rows.append(row)
    return dict(sizing, x_balance=rows)


def test_missing_or_garbled_balance_fails(spec):
    sizing = clocked.read_sizing(ROOT / "build" / "size" / "cp_integrator.json")
    with pytest.raises(BenchError, match="no x_balance"):
        clocked.predicted({key: value for key, value in sizing.items() if key != "x_balance"},
                          spec, "tt", spec.input_cm_min)
    with pytest.raises(BenchError, match="0 x_balance rows at tt"):
        clocked.predicted(_without_x(sizing, "tt", lambda row: None), spec, "tt",
                          spec.input_cm_min)
    with pytest.raises(BenchError, match="has no V_X"):
        clocked.predicted(_without_x(sizing, "tt", lambda row: dict(row, vx="0.2O")), spec,
                          "tt", spec.input_cm_min)
    doubled = dict(sizing, x_balance=sizing["x_balance"] + sizing["x_balance"][:1])
    first = sizing["x_balance"][0]
    with pytest.raises(BenchError, match="2 x_balance rows"):
        clocked.predicted(doubled, spec, first["condition"], first["input_cm"])


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(BenchError, match="no sizing result"):
        clocked.read_sizing(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(BenchError, match="not valid JSON"):
        clocked.read_sizing(tmp_path / "bad.json")


# ==================================================================
# Next-stage load
# ==================================================================
def _next_stage(counts, capacitance):
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "benches" / "integrator"),
                                   undefined=jinja2.StrictUndefined)
    return templates.get_template("next_stage.sp.j2").render(capacitance=capacitance, **counts)


def test_next_stage_load_is_the_specification(spec):
    sizing = clocked.read_sizing(ROOT / "build" / "size" / "cp_integrator.json")
    counts = clocked.next_stage_counts(sizing)
    assert counts == {kind: sizing["common_mode"]["next_stage"][kind]["fingers"]
                      for kind in ("load", "reset")}
    text = _next_stage(counts, spec.load_capacitance)
    caps = [line.split() for line in text.splitlines() if line.startswith("C")]
    assert [cap[2] for cap in caps] == ["vcmi", "vcmi"]
    assert [clocked._number(cap[3].rstrip("pF") + "p") for cap in caps] == pytest.approx(
        [spec.load_capacitance] * 2)
    switches = [line.split() for line in text.splitlines() if line.startswith("XS")]
    for role, kind in (("XSLOADP", "load"), ("XSLOADN", "load"), ("XSRESET", "reset")):
        units = [fields for fields in switches if fields[0].startswith(role + "_")]
        assert len(units) == counts[kind]
        assert all(fields[-1] == "tgate" for fields in units)


def test_next_stage_counts_refuse_a_missing_or_garbled_count():
    sizing = clocked.read_sizing(ROOT / "build" / "size" / "cp_integrator.json")
    common = sizing["common_mode"]
    stage = common["next_stage"]
    missing = dict(sizing, common_mode=dict(common, next_stage={"load": stage["load"]}))
    with pytest.raises(BenchError, match="no common_mode.next_stage.reset.fingers"):
        clocked.next_stage_counts(missing)
    for bad in (0, 2.5, "11", True):
        garbled = dict(sizing, common_mode=dict(common, next_stage=dict(
            stage, load=dict(stage["load"], fingers=bad))))
        with pytest.raises(BenchError, match="next_stage.load.fingers is"):
            clocked.next_stage_counts(garbled)
