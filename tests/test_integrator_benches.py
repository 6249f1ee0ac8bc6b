# ------------------------------------------------------------------
# test_integrator_benches.py  clocked integrator benches and their figures
# ------------------------------------------------------------------
import bisect
import json
import math
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from icefloe import clocked
from icefloe.clocked import BenchError
from icefloe.spec import load_spec
from standin import script_module
from test_ota_benches import simulate

ROOT = Path(__file__).parents[1]
SIZING = ROOT / "build" / "size" / "cp_integrator.json"
BLOCK = ROOT / "build" / "netlist" / "cp_integrator.spice"
SPEC = ROOT / "specs" / "cp_integrator.toml"
RUN = ROOT / "benches" / "integrator" / "run.py"
SUPPLY_CORNERS = ("tt", "fs_1v98_125c")
VOCM_TOLERANCE = 8e-3          # V, output common mode against the sizing


def _run_module():
    return script_module("integrator_run", RUN)


def _block_figures(bench):
    assert BLOCK.is_file(), f"{BLOCK} is missing: make netlists builds it"
    return simulate(bench, "--corner", "tt")["tt"]


@pytest.fixture(scope="module")
def supply_corners():
    assert BLOCK.is_file(), f"{BLOCK} is missing: make netlists builds it"
    return simulate("supply", "--corner", ",".join(SUPPLY_CORNERS))


@pytest.fixture(scope="module")
def supply_tt(supply_corners):
    return supply_corners["tt"]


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


@pytest.mark.parametrize("corner", SUPPLY_CORNERS)
def test_supply_branch_sum_against_the_testbench(supply_corners, corner):
    # the sizing's branch sum at the V_X end of the greater current, against the
    # testbench's greater end
    from icefloe.sizing import supply
    row = json.loads(SIZING.read_text())["supply"]["corners"][corner]
    predicted = supply.branch_sum(row["branches_ua"])
    assert supply_corners[corner]["ota_ua"] == pytest.approx(predicted, rel=0.03), \
        (corner, supply_corners[corner], row)


@pytest.fixture(scope="module")
def block_gain_corners():
    assert BLOCK.is_file(), f"{BLOCK} is missing: make netlists builds it"
    return simulate("block_gain", "--corner", ",".join(SUPPLY_CORNERS))


@pytest.mark.parametrize("corner", SUPPLY_CORNERS)
def test_output_common_mode_against_the_plate_gain(block_gain_corners, corner):
    # The block with the drawn cells, at the greater input common mode, against
    # vcmo plus the plate gain times the control-node error. The plate term is
    # 58 mV at tt and 69 mV at fs_1v98_125c in this design, so twice the term or
    # the term with its sign turned lands past the tolerance; the term without
    # the drawn top wiring, 11 mV less at fs_1v98_125c, lands past it there.
    sizing = json.loads(SIZING.read_text())
    spec = load_spec(SPEC)
    point = clocked.predicted(sizing, spec, corner, spec.input_cm_max)
    simulated = block_gain_corners[corner]["cm030_vocm_v"]
    assert block_gain_corners[corner]["cm030_vocm_predicted_v"] == pytest.approx(point.vocm,
                                                                                abs=1e-5)
    assert abs(simulated - point.vocm) < VOCM_TOLERANCE, (corner, simulated, point)


def test_cm_step_tau_against_sizing_at_tt(cm_step_tt):
    predicted = json.loads(SIZING.read_text())["common_mode"]["corners"]["tt"]["cm_tau_ns"]
    assert cm_step_tt["predicted_tau_ns"] == pytest.approx(predicted, rel=1e-4)
    assert predicted / 1.5 <= cm_step_tt["tau_ns"] <= predicted * 1.5, cm_step_tt


# ==================================================================
# Start of the integrator benches
# ==================================================================
def _bench_tree(folder):
    """A copy of the integrator benches with the sizing result and specification
    they read, for a test to change."""
    copy = folder / "tree"
    shutil.copytree(ROOT / "benches" / "integrator", copy / "benches" / "integrator")
    for part in ("build/size/cp_integrator.json", "specs/cp_integrator.toml"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, copy / part)
    return copy


def _bench_config(folder, name, bench, copy):
    """A schematic-only configuration that runs one bench of a copied tree."""
    config = folder / f"{name}.toml"
    config.write_text(f'''include = "signoff/cp_integrator.limits.toml"

[library]
cells     = ["cp_integrator", "cap_array", "cmfb", "ota", "tgate", "mim_unit"]
layout    = ""
schematic = "build/netlist/{{cell}}.spice"

[[bench]]
name    = "{bench}"
command = ".venv/bin/python {copy}/benches/integrator/run.py {bench}"
cell    = "cp_integrator"
''')
    return config


NO_START = ROOT / "tests" / "cases" / "benches" / "no_start.patch"


def test_bench_without_its_start_prints_no_figure(tmp_path):
    # a copy of the settling bench with the planted patch, run by signoff at tt
    copy = _bench_tree(tmp_path)
    done = subprocess.run(["patch", "-p1", "-i", str(NO_START)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    config = _bench_config(tmp_path, "no_start", "settling", copy)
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
    copy = _bench_tree(tmp_path)
    run = copy / "benches" / "integrator" / "run.py"
    run.write_text(run.read_text().replace("    for case in cases:\n",
                                           "    for case in cases[:1]:\n"))
    deck = copy / "benches" / "integrator" / "settling.sp.j2"
    text = deck.read_text().replace('{{ "%.0f" | format(t_max * 1e9) }}n', "0.5n")
    deck.write_text(text.replace("let out_start",
                                 "wrdata slew.txt v(voutp)-v(voutn)\nlet out_start", 1))

    config = _bench_config(tmp_path, "slew", "settling", copy)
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
    cycles = _run_module().SETTLE_IN + 1
    start = clocked.phase_intervals(cycles, period)["phi1"][cycles - 1][0]
    end = clocked.end_of_phase1(cycles, period)
    measured = slewing_time(points, start, end)
    predicted = sizing["predictions"]["tt"]["slewing_fraction"] * (end - start)
    assert measured == pytest.approx(predicted, rel=0.3), (measured, predicted)


# ==================================================================
# Coefficient
# ==================================================================
def test_coefficient_ratio_by_hand():
    # 3 cycles of k vin each way with an offset drift of 0.4 mV a cycle
    k, vin, drift = 0.52, 0.12, 0.4e-3
    up, down = 3 * (k * vin + drift), 3 * (-k * vin + drift)
    assert clocked.coefficient_ratio(up, down, vin, 3, 0.5) == pytest.approx(k / 0.5)
    # the drift of either sign cancels
    up, down = 3 * (k * vin - drift), 3 * (-k * vin - drift)
    assert clocked.coefficient_ratio(up, down, vin, 3, 0.5) == pytest.approx(k / 0.5)
    # an output that moves against its input gives a negative ratio
    assert clocked.coefficient_ratio(-up, -down, vin, 3, 0.5) == pytest.approx(-k / 0.5)


@pytest.mark.parametrize("bad", [dict(vin=0.0), dict(cycles=0), dict(up=math.nan)])
def test_coefficient_ratio_refuses(bad):
    args = dict(up=0.18, down=-0.18, vin=0.12, cycles=3, coefficient=0.5) | bad
    with pytest.raises(BenchError):
        clocked.coefficient_ratio(**args)


@pytest.mark.parametrize("order", [("cm020", "cm030"), ("cm030", "cm020")])
def test_worse_end_in_both_orders(order):
    assert clocked.worse_end({"cm020": 1.02, "cm030": 0.97}, list(order)) == ("cm030", 0.97)
    assert clocked.worse_end({"cm020": 0.99, "cm030": 1.04}, list(order)) == ("cm030", 1.04)
    assert clocked.worse_end({"cm020": 1.045, "cm030": 0.96}, list(order)) == ("cm020", 1.045)


def test_worse_end_needs_every_end():
    with pytest.raises(BenchError, match="no value for cm030"):
        clocked.worse_end({"cm020": 1.0}, ["cm020", "cm030"])
    with pytest.raises(BenchError, match="not a number"):
        clocked.worse_end({"cm020": 1.0, "cm030": math.nan}, ["cm020", "cm030"])


def _coefficient_outputs(records):
    """A stand-in simulate that prints one record of figures a run name."""
    def simulate(text, folder, name):
        return "\n".join(f"{key} = {value}" for key, value in records[name].items()) + "\n"
    return simulate


def _record(start, up, down, vx, vocm):
    return {"out_start": start, "out_turn": start + up, "out_end": start + up + down,
            "vx_end": vx, "vocm_end": vocm}


def _coefficient_env(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
            "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"}


@pytest.mark.parametrize("swap", [False, True])
def test_coefficient_bench_from_a_standin_record(tmp_path, capsys, monkeypatch, swap):
    run = _run_module()
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    ends = {name: clocked.predicted(sizing, spec, "tt", cm)
            for name, cm in (("cm020", spec.input_cm_min), ("cm030", spec.input_cm_max))}
    ratios = {"cm020": 1.02, "cm030": 0.975}
    if swap:
        ratios = {"cm020": 0.975, "cm030": 1.02}
    records = {}
    for name, point in ends.items():
        step = ratios[name] * 0.5 * run.COEFFICIENT_INPUT * run.COEFFICIENT_CYCLES
        records[f"coefficient_{name}"] = _record(-0.003, step + 1e-3, -step + 1e-3,
                                                 point.vx, point.vocm)
    monkeypatch.setattr(run, "simulate", _coefficient_outputs(records))
    run.coefficient(_coefficient_env(tmp_path))
    printed = clocked.figures(capsys.readouterr().out, ("k_ratio", "cm020_k_ratio",
                                                        "cm030_k_ratio"))
    assert printed["cm020_k_ratio"] == pytest.approx(ratios["cm020"], rel=1e-5)
    assert printed["cm030_k_ratio"] == pytest.approx(ratios["cm030"], rel=1e-5)
    assert printed["k_ratio"] == pytest.approx(0.975, rel=1e-5)


@pytest.mark.parametrize("damage", ["missing", "garbled", "open"])
def test_coefficient_bench_voids_a_bad_record(tmp_path, capsys, monkeypatch, damage):
    run = _run_module()
    spec = load_spec(SPEC)
    sizing = json.loads(SIZING.read_text())
    records = {}
    for name, cm in (("cm020", spec.input_cm_min), ("cm030", spec.input_cm_max)):
        point = clocked.predicted(sizing, spec, "tt", cm)
        records[f"coefficient_{name}"] = _record(0.0, 0.09, -0.09, point.vx, point.vocm)
    damaged = records["coefficient_cm030"]
    if damage == "missing":
        del damaged["out_turn"]
    elif damage == "garbled":
        damaged["out_turn"] = "0.0g9"
    else:
        damaged["vocm_end"] += 0.05
    monkeypatch.setattr(run, "simulate", _coefficient_outputs(records))
    if damage == "open":
        run.coefficient(_coefficient_env(tmp_path))
        out = capsys.readouterr().out
        assert "loop open: cm030" in out and "k_ratio =" not in out.replace("_k_ratio =", "")
    else:
        with pytest.raises(BenchError):
            run.coefficient(_coefficient_env(tmp_path))


# ==================================================================
# Coefficient cross-checks at tt
# ==================================================================
@pytest.fixture(scope="module")
def coefficient_tt():
    return simulate("coefficient", "--corner", "tt", "--samples", "0")["tt"]


def test_coefficient_against_the_netlists_capacitors(coefficient_tt):
    # Cs/(2 Ci) from the unit counts of the rendered array; the schematic's
    # units have no plate parasitic, so only the switch junctions stand between
    text = (ROOT / "build" / "netlist" / "cap_array.spice").read_text()
    counts = {role: len(re.findall(rf"^XC{role}P_\d+ ", text, flags=re.MULTILINE))
              for role in ("S1", "S2", "I")}
    assert counts["S1"] == counts["S2"] > 0 and counts["I"] > 0
    ratio = (counts["S1"] + counts["S2"]) / (2.0 * counts["I"]) / load_spec(SPEC).coefficient
    assert coefficient_tt["k_ratio"] == pytest.approx(ratio, rel=0.01)


def test_coefficient_against_the_schematic_prediction(coefficient_tt):
    # equations 23 and 24 with the switch junctions alone, as the schematic's bare
    # units give them, against the testbench's nominal run at tt
    predicted = json.loads(SIZING.read_text())["predictions"]["tt"]
    assert coefficient_tt["k_ratio"] == pytest.approx(
        predicted["coefficient_schematic_ratio"], rel=0.005), (coefficient_tt, predicted)
    # the drawn array's prediction sits 3.5 % lower, past the tolerance
    assert abs(predicted["coefficient_ratio"] / coefficient_tt["k_ratio"] - 1.0) > 0.005


def test_larger_ci_moves_the_coefficient_by_its_ratio(tmp_path, coefficient_tt):
    # a copy of the block with 5 % more Ci, from one extra plate a side
    from icefloe.sizing.method import MIM_WIDEN
    netlists = tmp_path / "netlist"
    shutil.copytree(ROOT / "build" / "netlist", netlists)
    array = netlists / "cap_array.spice"
    text = array.read_text()
    units = len(re.findall(r"^XCIP_\d+ ", text, flags=re.MULTILINE))
    unit = (ROOT / "build" / "netlist" / "mim_unit.spice").read_text()
    side = float(re.search(r"W=(\S+)", unit).group(1))
    extra = math.sqrt(0.05 * units * (side + MIM_WIDEN) ** 2) - MIM_WIDEN
    text = text.replace(".subckt cap_array", f".subckt ci_extra top bot\n"
                        f"XC1 top bot sky130_fd_pr__cap_mim_m3_1 W={extra:.4f} L={extra:.4f}\n"
                        f".ends ci_extra\n.subckt cap_array", 1)
    text = text.replace(".ends cap_array", "XCIEXTRAP xp voutp ci_extra\n"
                        "XCIEXTRAN xn voutn ci_extra\n.ends cap_array")
    array.write_text(text)
    config = tmp_path / "larger_ci.toml"
    config.write_text(f'''include = "signoff/cp_integrator.limits.toml"

[library]
cells     = ["cp_integrator", "cap_array", "cmfb", "ota", "tgate", "mim_unit"]
layout    = ""
schematic = "{netlists}/{{cell}}.spice"

[[bench]]
name    = "coefficient"
command = ".venv/bin/python benches/integrator/run.py coefficient"
cell    = "cp_integrator"
''')
    done = subprocess.run(["signoff", "sim", str(config), "coefficient", "--schematic",
                           "--corner", "tt", "--samples", "0"], cwd=ROOT, capture_output=True,
                          text=True)
    found = re.search(r"\bk_ratio=(\S+?),", done.stdout)
    assert found, done.stdout + done.stderr
    moved = 1.0 - float(found.group(1)) / coefficient_tt["k_ratio"]
    assert moved == pytest.approx(1.0 - 1.0 / 1.05, abs=0.005)


# ==================================================================
# Cuts of the bench cost at tt
# ==================================================================
LIMITS = ROOT / "signoff" / "cp_integrator.limits.toml"


def _margin(row, value):
    """Distance of a figure from the nearer bound of its locked row."""
    rows = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    bounds = [rows[row][side] for side in ("min", "max") if side in rows[row]]
    assert bounds, row
    return min(abs(value - bound) for bound in bounds)


def _start_copy(folder, bench, replacements):
    """signoff sim at tt, nominal, of a copy of the integrator benches with text
    replaced in its files, each replacement found exactly once."""
    copy = _bench_tree(folder)
    for name, changes in replacements.items():
        path = copy / "benches" / "integrator" / name
        text = path.read_text()
        for old, new in changes.items():
            assert text.count(old) == 1, (name, old)
            text = text.replace(old, new)
        path.write_text(text)

    config = _bench_config(folder, folder.name, bench, copy)
    process = subprocess.Popen(["signoff", "sim", str(config), bench, "--schematic", "--corner",
                                "tt", "--samples", "0"], cwd=ROOT, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    return process, config


def _copy_figures(started, bench, names):
    process, config = started
    output, _ = process.communicate()
    assert process.returncode == 0, output
    folder = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}" / "spec" / bench
    logs = list(folder.glob("tt*/command.log"))
    assert len(logs) == 1, logs
    return clocked.figures(logs[0].read_text(), names)


def _sizing_settle_in():
    run = _run_module()
    cycles = json.loads(SIZING.read_text())["common_mode"]["settle_in_cycles"]
    assert cycles > run.SETTLE_IN
    return {"run.py": {f"SETTLE_IN = {run.SETTLE_IN}\n": f"SETTLE_IN = {cycles}\n"}}


def test_settle_in_cut_keeps_the_coefficient(tmp_path, coefficient_tt):
    names = ("cm020_k_ratio", "cm030_k_ratio")
    old = _copy_figures(_start_copy(tmp_path, "coefficient", _sizing_settle_in()),
                        "coefficient", names)
    for name in names:
        assert coefficient_tt[name] == pytest.approx(old[name], rel=1e-4), (name, old)


def test_one_cycle_each_way_keeps_the_coefficient(tmp_path, coefficient_tt):
    # three cycles each way at reltol 1e-3, the bench before the cut
    run = _run_module()
    assert run.COEFFICIENT_CYCLES == 1
    names = ("cm020_k_ratio", "cm030_k_ratio")
    old = _copy_figures(_start_copy(tmp_path, "coefficient", {
        "run.py": {"COEFFICIENT_CYCLES = 1 ": "COEFFICIENT_CYCLES = 3 "},
        "coefficient.sp.j2": {"reltol=3e-4": "reltol=1e-3"}}), "coefficient", names)
    for name in names:
        tenth = _margin("coefficient", old[name]) / 10.0
        assert abs(coefficient_tt[name] - old[name]) < tenth, (name, coefficient_tt, old)


def test_settle_in_cut_keeps_the_settling_error(tmp_path_factory):
    # both runs at once, the bench as it is and with the sizing's settle-in
    started = [_start_copy(tmp_path_factory.mktemp(name), "settling", changes)
               for name, changes in (("settling_now", {}), ("settling_sizing", _sizing_settle_in()))]
    new, old = (_copy_figures(run, "settling", ("error_pct",))["error_pct"] for run in started)
    assert abs(new - old) < _margin("settling_error", old) / 10.0, (new, old)


def test_settle_in_cut_keeps_the_supply(tmp_path, supply_tt):
    old = _copy_figures(_start_copy(tmp_path, "supply", _sizing_settle_in()), "supply",
                        ("ota_ua",))["ota_ua"]
    assert abs(supply_tt["ota_ua"] - old) < _margin("supply_current", old) / 10.0, \
        (supply_tt, old)


# ==================================================================
# Finite-gain pole at tt
# ==================================================================
def test_pole_error_of_two_levels():
    run = _run_module()
    # 1 - p = 100 ppm on +0.2 V and -0.2 V over 10 cycles, with a drift of 5 uV a cycle
    def held(level):
        return level, level * (1 - 100e-6) ** 10 + 10 * 5e-6
    assert run.pole_error(held(0.2), held(-0.2), 10) == pytest.approx(100e-6, rel=0.01)
    # the other order of the levels gives the same pole
    assert run.pole_error(held(-0.2), held(0.2), 10) == pytest.approx(100e-6, rel=0.01)
    with pytest.raises(BenchError, match="do not differ"):
        run.pole_error(held(0.2), held(0.2), 10)
    with pytest.raises(BenchError, match="do not differ"):
        run.pole_error((0.2, math.nan), held(-0.2), 10)


@pytest.mark.xfail(strict=True, reason="listed miss: the held output leaks 151 ppm a cycle "
                   "at tt against 47.8 ppm from C_ser/(Ci A) at the gain between the held "
                   "levels (74.7 dB, sizing of commit ab127d0), where Table II takes the "
                   "dc_gain bench's gain. The rest is the charge of the virtual-ground switch, "
                   "which splits between x and x2 by the held level when it opens, because the "
                   "next-stage switches at the outputs sit in the tgate dead band. Copies of "
                   "the bench read 47.8 ppm with an ideal virtual-ground switch, 31.2 with "
                   "every switch ideal, 59.1 with ideal next-stage switches, 78.3 without the "
                   "next stage and 91.7 with a linear OTA; the bench common-mode loop behind "
                   "a 10 T low-pass did not hold (tests/test_pole_trace.py)")
def test_pole_against_table_two_at_tt(dc_gain_tt):
    from icefloe import integrator
    measured = simulate("pole", "--corner", "tt", "--samples", "0")["tt"]["pole_error_ppm"]
    gain = 10 ** (dc_gain_tt["gain_top_zero_db"] / 20.0)
    predicted = 1.0 - integrator.finite_gain("cp", load_spec(SPEC).coefficient, gain).pole
    assert measured * 1e-6 == pytest.approx(predicted, rel=0.3), (measured, predicted * 1e6)
