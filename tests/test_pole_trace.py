# ------------------------------------------------------------------
# test_pole_trace.py  copies of the pole bench that trace its leak
# ------------------------------------------------------------------
import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from icefloe import clocked
from icefloe.clocked import BenchError
from icefloe.spec import load_spec
from test_integrator_benches import _bench_config, _bench_tree, _run_module
from test_ota_benches import simulate

ROOT     = Path(__file__).parents[1]
SIZING   = ROOT / "build" / "size" / "cp_integrator.json"
SPEC     = ROOT / "specs" / "cp_integrator.toml"
NETLISTS = ROOT / "build" / "netlist"
DC_GAIN  = ROOT / "benches" / "dc_gain.sp"

CLOSE        = 0.3            # share of the formula a copy must come within to close the gap
CM_HOLD      = 1e-3           # V, the bench loop's output common mode about vcmo
LOW_PASS     = 10             # clock periods, the bench loop's low-pass
LOOP_GAIN    = 1000           # 1/V, the OTA benches' tanh slope
CM_STIFFNESS = 1e-3           # S, the linear OTA's common-mode conductance
SWITCH_RON   = 1e3            # ohm a tgate unit, the ideal switch's on-resistance
FIGURES      = ("pole_error_ppm", "vx_v", "vocm_v")


# ==================================================================
# Figures of the finite-gain leak
# ==================================================================
def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{name}: {value!r} is not a number")
    if not math.isfinite(value) or value <= 0.0:
        raise BenchError(f"{name}: {value!r} must be positive and finite")
    return float(value)


def series_capacitance(first, second):
    """Two capacitors in series."""
    first, second = _positive("C1", first), _positive("C2", second)
    return first * second / (first + second)


def gain_leak(c_series, ci, gain):
    """1 - p of the CP integrator from the charge balance of the virtual ground."""
    return _positive("C_ser", c_series) / (_positive("Ci", ci) * _positive("A", gain))


def implied_gain(c_series, ci, leak):
    """The DC gain that a measured leak a cycle stands for."""
    return _positive("C_ser", c_series) / (_positive("Ci", ci) * _positive("1 - p", leak))


def chord_gain(low, zero, high):
    """Gain between two held levels -L and +L from the slopes at -L, 0 and +L,
    Simpson's rule on the input each volt of output needs."""
    low, zero, high = (_positive(name, value) for name, value in
                       (("A(-L)", low), ("A(0)", zero), ("A(+L)", high)))
    return 6.0 / (1.0 / low + 4.0 / zero + 1.0 / high)


def test_series_capacitance_in_both_orders():
    assert series_capacitance(1.2e-12, 1.2e-12) == pytest.approx(0.6e-12)
    assert series_capacitance(1e-12, 3e-12) == pytest.approx(0.75e-12)
    assert series_capacitance(3e-12, 1e-12) == pytest.approx(0.75e-12)


def test_gain_leak_by_hand():
    # Cs1 = Cs2 = 12 units and Ci = 23 units at 73.81 dB: 6/23/4903 = 53.2 ppm
    c_series = series_capacitance(12 * 99.4e-15, 12 * 99.4e-15)
    assert gain_leak(c_series, 23 * 99.4e-15, 4903.0) == pytest.approx(53.21e-6, rel=1e-3)
    assert gain_leak(c_series, 23 * 99.4e-15, 2 * 4903.0) == pytest.approx(26.60e-6, rel=1e-3)


def test_implied_gain_by_hand():
    # 160 ppm on the same capacitors stands for 1630, a third of 4903
    c_series = series_capacitance(12 * 99.4e-15, 12 * 99.4e-15)
    assert implied_gain(c_series, 23 * 99.4e-15, 160e-6) == pytest.approx(1630.4, rel=1e-3)
    assert implied_gain(c_series, 23 * 99.4e-15, gain_leak(c_series, 23 * 99.4e-15, 4903.0)) \
        == pytest.approx(4903.0)


def test_chord_gain_by_hand():
    assert chord_gain(4000.0, 4000.0, 4000.0) == pytest.approx(4000.0)
    # 1/A of 1/4000, 4/5000 and 1/4000 over 6
    assert chord_gain(4000.0, 5000.0, 4000.0) == pytest.approx(4615.4, rel=1e-4)
    assert chord_gain(3000.0, 5000.0, 4000.0) == pytest.approx(chord_gain(4000.0, 5000.0, 3000.0))


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, None, "0.6p", True])
def test_leak_figures_refuse_a_bad_value(value):
    for function, args in ((series_capacitance, (value, 1e-12)),
                           (series_capacitance, (1e-12, value)),
                           (gain_leak, (value, 2.3e-12, 4903.0)),
                           (gain_leak, (0.6e-12, value, 4903.0)),
                           (gain_leak, (0.6e-12, 2.3e-12, value)),
                           (implied_gain, (0.6e-12, 2.3e-12, value)),
                           (chord_gain, (value, 4903.0, 4903.0)),
                           (chord_gain, (4903.0, 4903.0, value))):
        with pytest.raises(BenchError):
            function(*args)


def test_leak_figures_take_the_least_positive_value():
    tiny = 1e-300
    assert series_capacitance(tiny, 1e-12) == pytest.approx(tiny)
    assert gain_leak(0.6e-12, 2.3e-12, tiny) > 1e290
    assert implied_gain(0.6e-12, 2.3e-12, tiny) > 1e290


# ==================================================================
# Capacitors and gain at tt
# ==================================================================
def _sizing():
    assert SIZING.is_file(), f"{SIZING} is missing: make netlists builds it"
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def capacitors():
    """C_ser and Ci from the unit counts of the rendered array, which must be the
    sizing's, and the sizing's unit."""
    text = (NETLISTS / "cap_array.spice").read_text()
    counts = {role: len(re.findall(rf"^XC{role}P_\d+ ", text, flags=re.MULTILINE))
              for role in ("S1", "S2", "I")}
    sizing = _sizing()["capacitors"]
    assert counts == {"S1": sizing["cs_half_units"], "S2": sizing["cs_half_units"],
                      "I": sizing["ci_units"]}, counts
    unit = sizing["unit"]["ff"] * 1e-15
    return {"c_series": series_capacitance(counts["S1"] * unit, counts["S2"] * unit),
            "ci": counts["I"] * unit}


@pytest.fixture(scope="module")
def dc_gain_tt():
    return simulate("dc_gain", "--corner", "tt")["tt"]


def _gain(figures, name):
    return 10 ** (figures[name] / 20.0)


@pytest.fixture(scope="module")
def held_gain(tmp_path_factory, dc_gain_tt):
    """The dc_gain bench with its swing targets moved to the pole bench's held
    levels, at the top of V_X where the pole bench sits."""
    folder = tmp_path_factory.mktemp("held_gain")
    level = _run_module().POLE_LEVEL
    deck = folder / "dc_gain.sp"
    text = DC_GAIN.read_text()
    assert text.count("let targets = targets * 0.3\n") == 1
    deck.write_text(text.replace("let targets = targets * 0.3\n",
                                 f"let targets = targets * {level}\n"))
    config = folder / "held_gain.toml"
    config.write_text(f'''include = "signoff/cp_integrator.limits.toml"

[library]
cells     = ["ota"]
layout    = ""
schematic = "build/netlist/{{cell}}.spice"

[[bench]]
name = "dc_gain"
deck = "{deck}"
''')
    done = subprocess.run(["signoff", "sim", str(config), "dc_gain", "--schematic", "--corner",
                           "tt"], cwd=ROOT, capture_output=True, text=True)
    found = re.search(r"^dc_gain tt: (.*)$", done.stdout, flags=re.MULTILINE)
    assert found, done.stdout + done.stderr
    figures = dict(pair.split("=") for pair in found.group(1).split(", "))
    low, zero, high = (10 ** (float(figures[f"gain_top_{name}_db"]) / 20.0)
                       for name in ("low", "zero", "high"))
    assert zero == pytest.approx(_gain(dc_gain_tt, "gain_top_zero_db"), rel=1e-3)
    return chord_gain(low, zero, high)


def test_gain_at_the_held_levels_is_the_gain_at_zero(held_gain, dc_gain_tt):
    # the pole bench leaks by the chord gain between its two levels
    assert held_gain == pytest.approx(_gain(dc_gain_tt, "gain_top_zero_db"), rel=0.05)


def test_formula_at_tt_by_hand(capacitors, held_gain):
    # 6/23 of the sizing's units over some 4900, about 53 ppm
    leak = gain_leak(capacitors["c_series"], capacitors["ci"], held_gain)
    assert capacitors["c_series"] / capacitors["ci"] == pytest.approx(6.0 / 23.0)
    assert 40e-6 < leak < 70e-6, leak


# ==================================================================
# Copies of the pole bench
# ==================================================================
IDEAL_SWITCH = f""".subckt tgate_ideal a b en enb vdd vss
S1 a b en vss ideal_switch
.model ideal_switch sw vt=0.9 vh=0 ron={SWITCH_RON:g} roff=1e15
.ends tgate_ideal
"""


def _edit(folder, edits):
    """Text replaced in files of a folder, each found as often as given; a plain
    string stands for the whole file."""
    for name, changes in edits.items():
        path = folder / name
        if isinstance(changes, str):
            path.write_text(changes)
            continue
        text = path.read_text()
        for old, new, count in changes:
            assert text.count(old) == count, (name, old, text.count(old))
            text = text.replace(old, new)
        path.write_text(text)


def _start_trace(folder, bench_edits=None, netlist_edits=None):
    """signoff sim of the pole bench at tt on copies of the benches and netlists."""
    copy = _bench_tree(folder)
    _edit(copy / "benches" / "integrator", bench_edits or {})
    netlists = folder / "netlist"
    shutil.copytree(NETLISTS, netlists)
    _edit(netlists, netlist_edits or {})

    config = _bench_config(folder, folder.name, "pole", copy)
    text = config.read_text()
    line = 'schematic = "build/netlist/{cell}.spice"'
    assert text.count(line) == 1
    config.write_text(text.replace(line, f'schematic = "{netlists}/{{cell}}.spice"'))
    process = subprocess.Popen(["signoff", "sim", str(config), "pole", "--schematic",
                                "--corner", "tt", "--samples", "0"], cwd=ROOT,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return process, config


def _finish(started):
    """The run's log; a crash or a missing log fails."""
    process, config = started
    output, _ = process.communicate()
    folder = ROOT / "build" / "signoff" / f"{config.stem}.sim.pole" / "spec" / "pole"
    logs = list(folder.glob("tt*/command.log"))
    assert len(logs) == 1, (logs, output)
    text = logs[0].read_text()
    assert (logs[0].parent / "pole.out").is_file(), output + text
    assert "error:" not in text, output + text
    return text


def _linear_ota(sizing, spec, gain, capacitors):
    """A Norton model of the OTA with the ports of the ota cell: the pair's
    transconductance, an output resistance that gives the dc_gain bench's gain,
    the sizing's drain and input capacitance, and a stiff common mode at the
    predicted output level. A voltage source would present no impedance to the
    switch edges at the outputs, which the folded cascode does."""
    point = clocked.predicted(sizing, spec, "tt", spec.input_cm_min)
    row = sizing["predictions"]["tt"]
    gm = row["gm_id"] * sizing["ota"]["devices"]["pair"]["current_ua"] * 1e-6
    ci = row["ci_pf"] * 1e-12
    assert ci == pytest.approx(capacitors["ci"], rel=1e-6)
    c_in = ci / row["beta"] - ci - capacitors["c_series"]
    assert c_in > 0.0, c_in
    c_out = row["load_parts_pf"]["ota drains"] * 1e-12
    return f"""* ota.spice  linear stand-in of the OTA, a test copy only
.subckt ota inp inn outp outn cmfb cmref ibias vdd vss
Vcm   cm    vss dc {point.vocm:.6g}
Vref  cmref vss dc {point.cmfb:.6g}
Rbias ibias vss 100k
Gp    vss   outp inp inn {gm / 2.0:.6g}
Gn    vss   outn inn inp {gm / 2.0:.6g}
Rdiff outp  outn {2.0 * gain / gm:.6g}
Bcmp  outp  vss I = {CM_STIFFNESS:g} * ((v(outp) + v(outn)) / 2 - v(cm))
Bcmn  outn  vss I = {CM_STIFFNESS:g} * ((v(outp) + v(outn)) / 2 - v(cm))
Coutp outp  vss {c_out:.6g}
Coutn outn  vss {c_out:.6g}
Cinp  inp   vss {c_in:.6g}
Cinn  inn   vss {c_in:.6g}
.ends ota
"""


def _common_mode_loop(sizing, spec):
    """Deck and run.py changes of the bench common-mode loop in place of the
    SC-CMFB, with its hold check."""
    vdd = spec.supply_nominal
    period = 1.0 / spec.sampling_rate
    point = clocked.predicted(sizing, spec, "tt", spec.input_cm_min)
    vcmo = sizing["common_mode"]["vcmo"]

    # the low-pass starts where the tanh gives the predicted control voltage
    start = vcmo + math.atanh(2.0 * point.cmfb / vdd - 1.0) / LOOP_GAIN
    loop = f"""* bench common-mode loop behind a low-pass, in place of the SC-CMFB
Bsense cmsense 0 V = (v(voutp) + v(voutn)) / 2
Rlow   cmsense cmlow {LOW_PASS * period * 1e12:.6g}
Clow   cmlow   0 1p
Bcm    vcmfb   0 V = v(vdd) / 2 * (1 + tanh({LOOP_GAIN} * (v(cmlow) - v(vcmo))))
.ic v(cmlow)={start:.7f}

* clocks
"""
    check = "\n".join(
        [f"let cm_{name} = abs(({name}p + {name}n) / 2 - {vcmo})"
         for name in ("a0", "a1", "b0", "b1")]
        + ["let cm_miss = max(max(cm_a0, cm_a1), max(cm_b0, cm_b1))",
           "echo cm_miss = $&cm_miss", "echo vocm_end = $&vocm_end", ""])
    held = f'''    misses = clocked.loop_check(point, values["vx_end"], values["vocm_end"])
    print(f"cm_miss = {{values.get('cm_miss')}}")
    if not values.get("cm_miss", math.inf) <= {CM_HOLD}:
        misses.append(f"output common mode misses vcmo by {{values.get('cm_miss')}} V")
'''
    bench = {
        "pole.sp.j2": [("* clocks\n", loop, 1),
                       (' v(vcmfb)={{ "%.6g" | format(ic.cmfb) }}', "", 1),
                       ("echo vocm_end = $&vocm_end\n", check, 1)],
        "run.py": [('    misses = clocked.loop_check(point, values["vx_end"], '
                    'values["vocm_end"])\n', held, 1)],
    }
    netlist = {"cp_integrator.spice": [
        ("Xcmfb voutp voutn vcmfb cmref vcmo phi1 phi1b phi2 phi2b vdd vss cmfb\n", "", 1)]}
    return bench, netlist


# The output is also read at the ends of one phase 2, the phase 1 after it and
# the next phase 2, in the middle of the first hold.
PHASE_STEPS = {"run.py": [
    ('    text = _templates.get_template("pole.sp.j2").render(\n',
     '    middle = settle + POLE_CYCLES // 2\n'
     '    sampling = clocked.phase_intervals(cycles, period)["phi2a"]\n'
     '    ends.update(p2=sampling[middle][1] - clocked.EDGE,\n'
     '                p1=clocked.end_of_phase1(cycles, period, cycle=middle),\n'
     '                q2=sampling[middle + 1][1] - clocked.EDGE)\n'
     '    text = _templates.get_template("pole.sp.j2").render(\n', 1),
    ('    for name in ("a0", "a1", "b0", "b1"):\n',
     '    for name in ("a0", "a1", "b0", "b1", "p2", "sharing", "edge"):\n', 1)],
    # the steps are taken in ngspice, whose echo keeps six digits
    "pole.sp.j2": [("echo vocm_end = $&vocm_end\n",
                    "echo vocm_end = $&vocm_end\nlet sharing = p2 - p1\necho sharing = "
                    "$&sharing\nlet edge = p1 - q2\necho edge = $&edge\n", 1)]}


def _copies(sizing, spec, gain, capacitors):
    """Bench and netlist changes of each copy, one change each."""
    loop_bench, loop_netlist = _common_mode_loop(sizing, spec)
    block = (NETLISTS / "cp_integrator.spice").read_text()
    virtual_ground = re.findall(r"^XSX[PN]_\d+ .* tgate\n", block, flags=re.MULTILINE)
    assert len(virtual_ground) >= 2, virtual_ground
    load_switches = len(re.findall(r" tgate\n", (ROOT / "benches" / "integrator" /
                                                 "next_stage.sp.j2").read_text()))
    return {
        "as_is":          ({}, {}),
        "phase_steps":    (PHASE_STEPS, {}),
        "linear_ota":     ({}, {"ota.spice": _linear_ota(sizing, spec, gain, capacitors)}),
        "no_load":        ({"pole.sp.j2": [
            ("Xload voutp voutn vcmi phi1 phi1b phi2 phi2b vdd 0 next_stage\n", "", 1),
            ('.ic v(xload.nearp)={{ "%.6g" | format(ic.vocm) }} '
             'v(xload.nearn)={{ "%.6g" | format(ic.vocm) }}\n', "", 1)]}, {}),
        "bench_cm_loop":  (loop_bench, loop_netlist),
        "ideal_switches": ({}, {"tgate.spice": IDEAL_SWITCH.replace("tgate_ideal", "tgate")}),
        "ideal_virtual_ground": ({}, {"cp_integrator.spice": [
            (line, line.replace(" tgate\n", " tgate_ideal\n"), 1) for line in virtual_ground]
            + [(".subckt cp_integrator ", IDEAL_SWITCH + ".subckt cp_integrator ", 1)]}),
        "ideal_load_switches": ({"next_stage.sp.j2": [
            (" tgate\n", " tgate_ideal\n", load_switches),
            (".subckt next_stage ", IDEAL_SWITCH + ".subckt next_stage ", 1)]}, {}),
    }


@pytest.fixture(scope="module")
def traced(tmp_path_factory, dc_gain_tt, capacitors):
    """The log of each copy, all run side by side."""
    sizing, spec = _sizing(), load_spec(SPEC)
    gain = _gain(dc_gain_tt, "gain_top_zero_db")
    started = {name: _start_trace(tmp_path_factory.mktemp(f"pole_{name}"), bench, netlist)
               for name, (bench, netlist) in _copies(sizing, spec, gain, capacitors).items()}
    return {name: _finish(run) for name, run in started.items()}


def _leak(log):
    return clocked.figures(log, FIGURES)["pole_error_ppm"] * 1e-6


def _formula(capacitors, held_gain):
    return gain_leak(capacitors["c_series"], capacitors["ci"], held_gain)


def _loop(log):
    misses = re.findall(r"^loop open: (.*)$", log, flags=re.MULTILINE)
    return "; ".join(misses) if misses else "held"


def test_copies_beside_the_formula(traced, capacitors, held_gain, capsys):
    formula = _formula(capacitors, held_gain)
    rows = []
    for name, log in traced.items():
        found = re.search(r"^pole_error_ppm = (\S+)$", log, flags=re.MULTILINE)
        leak = f"{float(found.group(1)):8.1f}" if found else "    none"
        held = re.search(r"^cm_miss = (\S+)$", log, flags=re.MULTILINE)
        hold = f", output common mode {float(held.group(1)) * 1e3:.3g} mV off vcmo" if held else ""
        rows.append(f"{name:22s} {leak} ppm  formula {formula * 1e6:6.1f} ppm  "
                    f"loop {_loop(log)}{hold}")
    with capsys.disabled():
        print("\n" + "\n".join(rows))
    assert all("pole_error_ppm" in log for name, log in traced.items()
               if name != "bench_cm_loop"), rows


def _closes(leak, formula):
    return abs(leak - formula) <= CLOSE * formula


def test_linear_ota_leaves_the_gap(traced, capacitors, held_gain):
    leak, formula = _leak(traced["linear_ota"]), _formula(capacitors, held_gain)
    assert leak > (1.0 + CLOSE) * formula, (leak, formula)


def test_no_load_leaves_the_gap(traced, capacitors, held_gain):
    leak, formula = _leak(traced["no_load"]), _formula(capacitors, held_gain)
    assert leak > (1.0 + CLOSE) * formula, (leak, formula)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: the OTA benches' "
                   "common-mode loop of 900 V/V behind a 10 T low-pass does not hold the "
                   "output common mode (0.533 V at the end against 0.752 V predicted, 664 mV "
                   "off vcmo at the held levels, sizing of commit ab127d0), because the output "
                   "node integrates the sink current and the low-pass adds a second pole under "
                   "the loop's crossover; the copy does not count")
def test_bench_common_mode_loop_copy(traced, capacitors, held_gain):
    log = traced["bench_cm_loop"]
    held = clocked.figures(log, ("cm_miss",))["cm_miss"]
    assert held <= CM_HOLD and "pole_error_ppm" in log, (held, _loop(log))
    assert _closes(_leak(log), _formula(capacitors, held_gain))


def test_ideal_switches_close_the_gap(traced, capacitors, held_gain):
    leak, formula = _leak(traced["ideal_switches"]), _formula(capacitors, held_gain)
    assert _closes(leak, formula), (leak, formula)


def test_ideal_virtual_ground_switch_closes_the_gap(traced, capacitors, held_gain):
    leak, formula = _leak(traced["ideal_virtual_ground"]), _formula(capacitors, held_gain)
    assert _closes(leak, formula), (leak, formula)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: with the "
                   "next-stage switches alone ideal the held output leaks 61.7 ppm a cycle "
                   "against 47.2 ppm from C_ser/(Ci A), 31 % above, just past the 30 % (sizing "
                   "with vcmo 0.83 V; 59.1 against 47.8 ppm on the sizing of commit ab127d0). "
                   "The virtual-ground switch's charge, which the copy keeps, divides by the "
                   "impedances at the outputs, and these move with the output common mode")
def test_ideal_load_switches_close_the_gap(traced, capacitors, held_gain):
    leak, formula = _leak(traced["ideal_load_switches"]), _formula(capacitors, held_gain)
    assert _closes(leak, formula), (leak, formula)


def test_excess_leak_falls_between_phase_1_and_phase_2(traced, capacitors, held_gain):
    # Phase 1 shares the held charge with the series capacitors, which is the
    # formula. Between its end and the end of the next phase 2 the virtual ground
    # is open, so no leak is due there, yet the rest of it falls there.
    found = clocked.figures(traced["phase_steps"], ("p2_mv", "sharing_mv", "edge_mv"))
    sharing, edge = (found[f"{name}_mv"] / found["p2_mv"] for name in ("sharing", "edge"))
    formula = _formula(capacitors, held_gain)
    excess = _leak(traced["as_is"]) - _leak(traced["ideal_virtual_ground"])
    assert _closes(sharing, formula), (sharing, formula)
    assert edge == pytest.approx(excess, rel=CLOSE), (edge, excess)
    assert _leak(traced["phase_steps"]) == pytest.approx(_leak(traced["as_is"]), rel=1e-6)


# ==================================================================
# DC gain from the pole at tt
# ==================================================================
def test_implied_gain_against_dc_gain_at_tt(traced, capacitors, dc_gain_tt):
    # the copy whose virtual-ground switch carries no charge
    leak = _leak(traced["ideal_virtual_ground"])
    gain = implied_gain(capacitors["c_series"], capacitors["ci"], leak)
    assert gain == pytest.approx(_gain(dc_gain_tt, "gain_top_zero_db"), rel=0.3), \
        (gain, dc_gain_tt["gain_top_zero_db"])
