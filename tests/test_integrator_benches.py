# ------------------------------------------------------------------
# test_integrator_benches.py  clocked integrator benches and their figures
# ------------------------------------------------------------------
import bisect
import importlib.util
import json
import math
import shutil
import subprocess
from pathlib import Path

import pytest

from icefloe import clocked
from icefloe.clocked import BenchError
from icefloe.spec import load_spec
from test_ota_benches import simulate

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "build" / "size" / "cp_integrator.json"
BLOCK = ROOT / "build" / "netlist" / "cp_integrator.spice"
SPEC = ROOT / "specs" / "cp_integrator.toml"
RUN = ROOT / "benches" / "integrator" / "run.py"


def _run_module():
    loader = importlib.util.spec_from_file_location("integrator_run", RUN)
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def _block_figures(bench):
    assert BLOCK.is_file(), f"{BLOCK} is missing: make netlists builds it"
    return simulate(bench, "--corner", "tt")["tt"]


@pytest.fixture(scope="module")
def supply_tt():
    return _block_figures("supply")


@pytest.fixture(scope="module")
def cm_step_tt():
    return _block_figures("cm_step")


@pytest.fixture(scope="module")
def dc_gain_tt():
    return simulate("dc_gain", "--corner", "tt")["tt"]


# ==================================================================
# Figure functions
# ==================================================================
def test_greatest_in_both_orders():
    names = ["cm020", "cm030"]
    assert clocked.greatest({"cm020": 54.8, "cm030": 54.9}, names) == ("cm030", 54.9)
    assert clocked.greatest({"cm020": 54.9, "cm030": 54.8}, names) == ("cm020", 54.9)
    assert clocked.greatest({"cm020": 54.8, "cm030": 54.9}, names[::-1]) == ("cm030", 54.9)


def test_greatest_needs_every_name():
    with pytest.raises(BenchError, match="cm030"):
        clocked.greatest({"cm020": 54.8}, ["cm020", "cm030"])


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_time_of_an_exponential(sign):
    tau, span = 24e-9, 30e-9
    first = sign * 11e-3 * math.exp(-5e-9 / tau)
    second = first * math.exp(-span / tau)
    assert clocked.decay_time(first, second, span) == pytest.approx(tau, rel=1e-12)


@pytest.mark.parametrize("first, second", [
    (11e-3, -3e-3),         # sign change
    (11e-3, 0.0),
    (11e-3, 0.1e-3),        # below 1 % of the first
    (11e-3, 12e-3),         # no decay
])
def test_decay_time_refuses(first, second):
    with pytest.raises(BenchError, match="decay"):
        clocked.decay_time(first, second, 30e-9)


# ==================================================================
# Reference drive of the supply bench
# ==================================================================
def test_reference_turns_over_outside_phase_1():
    run = _run_module()
    spec = load_spec(SPEC)
    period, cycles, vref_cm = 1.0 / spec.sampling_rate, 11, 0.25
    plus, minus = run.turned_reference(spec, vref_cm, cycles, period)
    phase1 = clocked.phase_intervals(cycles, period)["phi1"]
    margin = clocked.EDGE / 2.0

    # no change while phase 1 is high
    for points in (plus, minus):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                assert all(t1 < rise - margin or t0 > fall + margin
                           for rise, fall in phase1), (t0, t1)

    # sign +1, -1, +1, ... in phase 1
    for cycle, (rise, fall) in enumerate(phase1):
        sign = 1 if cycle % 2 == 0 else -1
        for points, side in ((plus, 1), (minus, -1)):
            for time in (rise, fall):
                value = next(v for t, v in reversed(points) if t <= time)
                assert value == pytest.approx(vref_cm + side * sign * spec.reference)


# ==================================================================
# Cross-checks at tt
# ==================================================================
def test_supply_against_dc_gain_at_tt(supply_tt, dc_gain_tt):
    assert supply_tt["ota_ua"] == pytest.approx(dc_gain_tt["supply_ua"], rel=0.05)


def test_cm_step_tau_against_sizing_at_tt(cm_step_tt):
    predicted = json.loads(SIZING.read_text())["common_mode"]["corners"]["tt"]["cm_tau_ns"]
    assert cm_step_tt["predicted_tau_ns"] == pytest.approx(predicted, rel=1e-4)
    assert predicted / 1.5 <= cm_step_tt["tau_ns"] <= predicted * 1.5, cm_step_tt


# ==================================================================
# Start of the integrator benches
# ==================================================================
NO_START = ROOT / "tests" / "cases" / "benches" / "no_start.patch"


def test_bench_without_its_start_prints_no_figure(tmp_path):
    # a copy of the settling bench with the planted patch, run by signoff at tt
    copy = tmp_path / "tree"
    (copy / "benches").mkdir(parents=True)
    shutil.copytree(ROOT / "benches" / "integrator", copy / "benches" / "integrator")
    for part in ("build/size/cp_integrator.json", "specs/cp_integrator.toml"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, copy / part)
    done = subprocess.run(["patch", "-p1", "-i", str(NO_START)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    config = tmp_path / "no_start.toml"
    config.write_text(f'''include = "signoff/cp_integrator.limits.toml"

[library]
cells     = ["cp_integrator", "cap_array", "cmfb", "ota", "tgate", "mim_unit"]
layout    = ""
schematic = "build/netlist/{{cell}}.spice"

[[bench]]
name    = "settling"
command = ".venv/bin/python {copy}/benches/integrator/run.py settling"
cell    = "cp_integrator"
''')
    done = subprocess.run(["signoff", "sim", str(config), "settling", "--schematic",
                           "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)
    # the row gets no value, which signoff sim reports with exit 1, and no crash
    assert done.returncode == 1, done.stdout + done.stderr
    assert "no line 'error_pct = number' was printed" in done.stdout, done.stdout
    assert "exited with" not in done.stdout
    log = next((ROOT / "build" / "signoff").glob("no_start.sim.settling/spec/settling/tt*/command.log"))
    text = log.read_text()
    assert "loop open: cm020_pos_zero" in text, text
    assert "error_pct =" not in text


# ==================================================================
# Slewing time against the sizing at tt
# ==================================================================
SLOPE_SHARE = 0.9              # slewing while the slope holds this share of its peak


SLOPE_STEP  = 0.25e-9            # s, grid the output is read on


def slewing_time(points, start, end):
    """Time the output's slope in the direction of its step stays within
    SLOPE_SHARE of its peak between start and end, from (time, volts) points.
    A kick against the step, such as the switch charge at the phase edge, is
    left out by the direction."""
    inside = [point for point in points if start <= point[0] <= end]
    if len(inside) < 3:
        raise BenchError("slewing: fewer than three output points in phase 1")
    times = [time for time, _ in points]

    def value(time):
        index = min(max(bisect.bisect_right(times, time) - 1, 0), len(points) - 2)
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        return v0 + (v1 - v0) * (time - t0) / (t1 - t0)

    direction = math.copysign(1.0, value(end) - value(start))
    steps = int((end - start) / SLOPE_STEP)
    slopes = [(start + (k + 0.5) * SLOPE_STEP,
               direction * (value(start + (k + 1) * SLOPE_STEP) - value(start + k * SLOPE_STEP))
               / SLOPE_STEP) for k in range(steps)]
    peak = max(slope for _, slope in slopes)
    fast = [time for time, slope in slopes if slope >= SLOPE_SHARE * peak]
    return fast[-1] - fast[0] + SLOPE_STEP


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_slewing_time_of_a_ramp(sign):
    # 1 ns flat, a kick against the step, 9 ns of ramp, then an exponential tail
    ramp = [(0.0, 0.0), (1e-9, 0.0), (1.2e-9, -sign * 0.05)]
    ramp += [(1.2e-9 + k * 1e-9, sign * (0.01 * k - 0.05)) for k in range(1, 10)]
    ramp += [(10.2e-9 + k * 1e-9, sign * (0.04 + 0.005 * (1 - 0.5 ** k))) for k in range(1, 30)]
    assert slewing_time(ramp, 0.0, 40e-9) == pytest.approx(9e-9, abs=0.3e-9)
    with pytest.raises(BenchError, match="fewer than three"):
        slewing_time(ramp[:2], 0.0, 40e-9)


@pytest.mark.xfail(strict=True, reason="listed miss: the settling bench's output at tt holds "
                   "its peak slope for 2.75 ns against the 9.8 ns of the sizing's slewing "
                   "fraction")
def test_slewing_fraction_against_the_settling_bench_at_tt(tmp_path):
    # a copy of the settling bench, first case only, that also writes its output
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "benches" / "integrator", copy / "benches" / "integrator")
    for part in ("build/size/cp_integrator.json", "specs/cp_integrator.toml"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, copy / part)
    run = copy / "benches" / "integrator" / "run.py"
    run.write_text(run.read_text().replace("    for case in cases:\n",
                                           "    for case in cases[:1]:\n"))
    deck = copy / "benches" / "integrator" / "settling.sp.j2"
    text = deck.read_text().replace('{{ "%.0f" | format(t_max * 1e9) }}n', "0.5n")
    deck.write_text(text.replace("let out_start",
                                 "wrdata slew.txt v(voutp)-v(voutn)\nlet out_start", 1))

    config = tmp_path / "slew.toml"
    config.write_text(f'''include = "signoff/cp_integrator.limits.toml"

[library]
cells     = ["cp_integrator", "cap_array", "cmfb", "ota", "tgate", "mim_unit"]
layout    = ""
schematic = "build/netlist/{{cell}}.spice"

[[bench]]
name    = "settling"
command = ".venv/bin/python {copy}/benches/integrator/run.py settling"
cell    = "cp_integrator"
''')
    done = subprocess.run(["signoff", "sim", str(config), "settling", "--schematic",
                           "--corner", "tt"], cwd=ROOT, capture_output=True, text=True)
    # one case leaves the worst-case pick without the others, so the run ends in
    # an error after the first deck has written its output
    folder = next((ROOT / "build" / "signoff").glob("slew.sim.settling/spec/settling/tt*"))
    assert (folder / "slew.txt").is_file(), done.stdout + done.stderr
    points = [tuple(map(float, line.split()[:2]))
              for line in (folder / "slew.txt").read_text().splitlines() if line.strip()]

    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    period = 1.0 / spec.sampling_rate
    cycles = sizing["common_mode"]["settle_in_cycles"] + 1
    start = clocked.phase_intervals(cycles, period)["phi1"][cycles - 1][0]
    end = clocked.end_of_phase1(cycles, period)
    measured = slewing_time(points, start, end)
    predicted = sizing["predictions"]["tt"]["slewing_fraction"] * (end - start)
    assert measured == pytest.approx(predicted, rel=0.3), (measured, predicted)
