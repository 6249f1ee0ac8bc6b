# ------------------------------------------------------------------
# run.py  clocked testbenches of the CP integrator
# ------------------------------------------------------------------
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from icefloe import clocked                       # noqa: E402
from icefloe.clocked import BenchError            # noqa: E402
from icefloe.spec import load_spec                # noqa: E402

HERE          = Path(__file__).resolve().parent
GAIN_DECK     = ROOT / "benches" / "dc_gain.sp"
SIZING        = ROOT / "build" / "size" / "cp_integrator.json"
SPEC          = ROOT / "specs" / "cp_integrator.toml"
RUN_LIMIT     = 600                   # s, one ngspice run
STEP_LIMIT    = 20e-9                 # s, largest time step
CM_STEP_LIMIT = 5e-9                  # s, largest time step of the common-mode step
COEFFICIENT_STEP_LIMIT = 50e-9        # s, largest time step of the coefficient bench
LATE          = 100e-9                # s, after the normal end of phase 1, a recorded point
TURN_RAMP     = 0.5e-9                # s, reference turn-over in phase 2
SUPPLY_CYCLES = 4                     # cycles of normal operation averaged
KICK_CHARGE   = 15e-15                # C, into each output
KICK_DELAY    = 1e-9                  # s, after phase 1 rises, 50 % points
KICK_WIDTH    = 1e-9                  # s
KICK_EDGE     = 0.1e-9                # s, 0 to 100 %
KICK_READ     = 1e-9                  # s, kick read after the pulse
DECAY_START   = 5e-9                  # s, first decay point after the pulse
DECAY_SPAN    = 30e-9                 # s, second decay point after the first
COEFFICIENT_INPUT  = 0.12             # V, differential input each way
COEFFICIENT_CYCLES = 1                # cycles each way

# The settling, supply and coefficient benches start at the predicted point and
# take 3 settle-in cycles, not the sizing's 8, which bring the refresh error
# to 0.1 mV. What is left of the start moves their figures by far less than a
# tenth of each row's margin at tt, which their tests hold. cm_step and pole
# keep the sizing's count.
SETTLE_IN = 3

_templates = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE),
                                undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


# ==================================================================
# Set-up
# ==================================================================
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
             "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} not set")
    told = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP"):
        if os.environ.get(name):
            told[name] = os.environ[name]
    return told


def next_stage(env, spec, sizing):
    """Next-stage load with the sizing's switch counts, written into the run folder."""
    text = _templates.get_template("next_stage.sp.j2").render(
        capacitance=spec.load_capacitance, **clocked.next_stage_counts(sizing))
    path = Path(env["SIGNOFF_DIR"]) / "next_stage.sp"
    path.write_text(text)
    return path


def simulate(deck_text, folder, name):
    """Run one deck in ngspice batch mode and return its output."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {RUN_LIMIT} s") from None
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.out").write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}")
    for marker in ("Error", "error:", "doAnalyses", "Timestep too small"):
        if marker in output:
            raise BenchError(f"{name}: ngspice reported '{marker}'")
    return output


# ==================================================================
# Settling
# ==================================================================
def settling_run(env, spec, sizing, case, settle_in=SETTLE_IN, hold=None, fit=(),
                 condition=None, shift=0.0, t_max=STEP_LIMIT, name=None):
    """One settling run; fit lists times after the normal end of phase 1 at which
    the held output is also read, and shift moves the output's starting point."""
    period = 1.0 / spec.sampling_rate
    ports = sizing["ports"]
    cycles = settle_in + 1
    hold = clocked.HOLD_PERIODS * period if hold is None else hold
    point = clocked.predicted(sizing, spec, condition or env["SIGNOFF_CORNER"], case.input_cm,
                              x_corner=env["SIGNOFF_CORNER"])
    vref_cm = ports["vref_cm"]
    zero, step = case.zero_input(spec), case.step_input(spec)
    last = clocked.phase_intervals(cycles, period)["phi2"][cycles - 1][0]
    t_held = clocked.end_of_phase1(cycles, period, hold)
    text = _templates.get_template("settling.sp.j2").render(
        case=case, corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"], load=next_stage(env, spec, sizing),
        ibias=ports["ibias_ua"] * 1e-6,
        vcmi=ports["vcmi"], vcmo=sizing["common_mode"]["vcmo"],
        vrefp=vref_cm + case.sign * spec.reference, vrefn=vref_cm - case.sign * spec.reference,
        vinp=(case.input_cm + zero / 2.0, case.input_cm + step / 2.0),
        vinn=(case.input_cm - zero / 2.0, case.input_cm - step / 2.0),
        t_step=last - clocked.NON_OVERLAP - clocked.EDGE - 0.25e-9,
        clocks=clocked.clock_sources(cycles, period, float(env["SIGNOFF_VDD"]), hold),
        ic={"vx": point.vx, "cmfb": point.cmfb, "vocm": point.vocm,
            "outp": point.vocm + (case.start + shift) / 2.0,
            "outn": point.vocm - (case.start + shift) / 2.0},
        t_start=clocked.end_of_phase1(cycles, period, cycle=cycles - 2),
        t_normal=clocked.end_of_phase1(cycles, period),
        t_late=clocked.end_of_phase1(cycles, period) + LATE, t_held=t_held, t_stop=t_held + 2e-9,
        t_max=t_max, fits=[clocked.end_of_phase1(cycles, period) + after for after in fit])
    output = simulate(text, env["SIGNOFF_DIR"], name or case.name)
    values = clocked.figures(output, ("out_start", "out_normal", "out_late", "out_held",
                                      "vx_end", "vocm_end")
                             + tuple(f"out_fit{index}" for index in range(len(fit))))
    return values, clocked.loop_check(point, values["vx_end"], values["vocm_end"])


def report_worst(errors, cases, open_loops):
    """The open loops and no figure, or the worst case and its error."""
    if open_loops:
        for line in open_loops:
            print(f"loop open: {line}")
        return
    worst, value = clocked.worst_case(errors, [case.name for case in cases])
    print(f"worst case: {worst}")
    print(f"error_pct = {value:.6g}")


def hold_time(spec):
    return clocked.HOLD_PERIODS / spec.sampling_rate


def settling(env):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    cases = clocked.settling_cases(spec)
    errors, open_loops = {}, []
    for case in cases:
        values, misses = settling_run(env, spec, sizing, case)
        print(f"{case.name}_vx_v = {values['vx_end']:.6g}")
        print(f"{case.name}_vocm_v = {values['vocm_end']:.6g}")
        if misses:
            open_loops += [f"{case.name}: {miss}" for miss in misses]
            continue
        error = clocked.settling_error(values["out_normal"], values["out_held"],
                                       values["out_start"])
        errors[case.name] = error
        print(f"{case.name}_step_mv = {(values['out_held'] - values['out_start']) * 1e3:.6g}")
        print(f"{case.name}_error_pct = {error:.6g}")

        # what the held output still does after the loop has settled
        late = clocked.settling_error(values["out_normal"], values["out_late"],
                                      values["out_start"])
        drift = (values["out_held"] - values["out_late"]) / (hold_time(spec) - LATE)
        print(f"{case.name}_late_pct = {late:.6g}")
        print(f"{case.name}_drift_uv_per_us = {drift:.6g}")
    report_worst(errors, cases, open_loops)


# ==================================================================
# Settling at a crossing, on the drawn cells
# ==================================================================
# The from_end case with the reference at +0.2 V, at both input common-mode
# ends, run where the corner table's ranges cross (signoff's at). It starts
# 12 cycles ahead, holds the last phase 1 for 1.2 us more, and takes the held
# output's leakage drift out with a line fitted over 0.4 to 1.2 us of the
# held phase, carried back to the normal end of phase 1.
#
# The block's own offset walks the output by some mV a cycle over the 12
# cycles, so a first run finds where the step starts and a second starts that
# much lower; the step must then leave within START_TOLERANCE of the swing end.
# At 20 ns the largest time step read 0.066 % at ss, 1.62 V, -40 C where 2 ns,
# and 5 ns at reltol 1e-6, agree on 0.054 % (the cells of commit 551ffa2).
CROSSING_SETTLE_IN = 12
CROSSING_HOLD      = 1.2e-6                # s
CROSSING_FIT       = tuple(0.4e-6 + 0.1e-6 * index for index in range(9))   # s
CROSSING_STEP      = 2e-9                  # s, largest time step
START_TOLERANCE    = 2e-3                  # V, differential


def crossing_condition(env, sizing):
    """The sizing's name of the run's process, supply and temperature."""
    try:
        process, vdd, temp = (env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                              float(env["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as err:
        raise BenchError(f"crossing: no process, supply or temperature ({err})") from None
    return clocked.condition_name(sizing, env["SIGNOFF_CORNER"], process, vdd, temp)


def crossing_settling(env, drawn):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    block = dict(env, SIGNOFF_NETLIST=str(drawn_netlist(env, drawn)))
    condition = crossing_condition(env, sizing)
    print(f"condition: {condition}")
    cases = [case for case in clocked.settling_cases(spec)
             if case.sign > 0 and case.name.endswith("_from_end")]
    rise, fall = clocked.phase_intervals(1, 1.0 / spec.sampling_rate)["phi1"][0]
    hold = fall - rise + CROSSING_HOLD
    errors, open_loops = {}, []
    for case in cases:
        shift = 0.0
        for name in (f"{case.name}_first", case.name):
            values, misses = settling_run(block, spec, sizing, case, CROSSING_SETTLE_IN,
                                          hold, CROSSING_FIT, condition, shift,
                                          CROSSING_STEP, name)
            shift += case.start - values["out_start"]
        print(f"{case.name}_vx_v = {values['vx_end']:.6g}")
        print(f"{case.name}_vocm_v = {values['vocm_end']:.6g}")
        print(f"{case.name}_start_v = {values['out_start']:.6g}")
        if abs(values["out_start"] - case.start) > START_TOLERANCE:
            misses = misses + [f"the step starts at {values['out_start']:.4f} V, not within "
                               f"{START_TOLERANCE * 1e3:g} mV of {case.start:.4f} V"]
        if misses:
            open_loops += [f"{case.name}: {miss}" for miss in misses]
            continue
        held = clocked.line_back(CROSSING_FIT, [values[f"out_fit{index}"] for index
                                                in range(len(CROSSING_FIT))])
        error = clocked.settling_error(values["out_normal"], held, values["out_start"])
        errors[case.name] = error
        print(f"{case.name}_step_mv = {(held - values['out_start']) * 1e3:.6g}")
        print(f"{case.name}_error_pct = {error:.6g}")
    report_worst(errors, cases, open_loops)


# ==================================================================
# Supply
# ==================================================================
def pwl_text(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.6g}" for time, value in points)


def turned_reference(spec, vref_cm, cycles, period):
    """vrefp and vrefn with the sign +1 in the first cycle and turned over in the
    middle of every later phase 2."""
    phase2 = clocked.phase_intervals(cycles, period)["phi2"]
    plus = [(0.0, vref_cm + spec.reference)]
    minus = [(0.0, vref_cm - spec.reference)]
    for cycle in range(1, cycles):
        sign = 1 if cycle % 2 == 0 else -1
        middle = sum(phase2[cycle]) / 2.0
        for points, side in ((plus, 1), (minus, -1)):
            points.append((middle, points[-1][1]))
            points.append((middle + TURN_RAMP, vref_cm + side * sign * spec.reference))
    return plus, minus


def supply_run(env, spec, sizing, input_cm):
    period = 1.0 / spec.sampling_rate
    ports = sizing["ports"]
    settle = SETTLE_IN
    cycles = settle + SUPPLY_CYCLES
    point = clocked.predicted(sizing, spec, env["SIGNOFF_CORNER"], input_cm)
    vrefp, vrefn = turned_reference(spec, ports["vref_cm"], cycles, period)
    t_end = clocked.end_of_phase1(cycles, period)

    # The first cycle steps the output down by coefficient times reference and the
    # next one back up, so the output starts half a step above zero.
    start = spec.coefficient * spec.reference / 2.0
    text = _templates.get_template("supply.sp.j2").render(
        name=clocked.end_name(input_cm), corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"], load=next_stage(env, spec, sizing),
        ibias=ports["ibias_ua"] * 1e-6,
        vcmi=ports["vcmi"], vcmo=sizing["common_mode"]["vcmo"], input_cm=input_cm,
        vrefp=pwl_text(vrefp), vrefn=pwl_text(vrefn),
        clocks=clocked.clock_sources(cycles, period, float(env["SIGNOFF_VDD"])),
        ic={"vx": point.vx, "cmfb": point.cmfb, "vocm": point.vocm,
            "outp": point.vocm + start / 2.0, "outn": point.vocm - start / 2.0},
        t_from=clocked.end_of_phase1(cycles, period, cycle=settle - 1), t_end=t_end,
        t_stop=t_end + 2e-9, t_max=STEP_LIMIT)
    output = simulate(text, env["SIGNOFF_DIR"], f"supply_{clocked.end_name(input_cm)}")
    values = clocked.figures(output, ("supply_ua", "out_end", "vx_end", "vocm_end"))
    return values, clocked.loop_check(point, values["vx_end"], values["vocm_end"])


def supply(env):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    names = [clocked.end_name(input_cm) for input_cm in clocked.input_ends(spec)]
    currents, open_loops = {}, []
    for name, input_cm in zip(names, clocked.input_ends(spec)):
        values, misses = supply_run(env, spec, sizing, input_cm)
        print(f"{name}_vx_v = {values['vx_end']:.6g}")
        print(f"{name}_vocm_v = {values['vocm_end']:.6g}")
        if misses:
            open_loops += [f"{name}: {miss}" for miss in misses]
            continue
        currents[name] = values["supply_ua"]
        print(f"{name}_supply_ua = {values['supply_ua']:.6g}")
    if open_loops:
        for line in open_loops:
            print(f"loop open: {line}")
        return
    greater, value = clocked.greatest(currents, names)
    print(f"greater end: {greater}")
    print(f"ota_ua = {value:.6g}")


# ==================================================================
# Common-mode step
# ==================================================================
def kick_points(rise, charge, times):
    """Current pulse of a charge from KICK_DELAY after rise, zero at every given time."""
    start = rise + KICK_DELAY
    end = start + KICK_WIDTH
    level = charge / KICK_WIDTH
    points = [(0.0, 0.0), (start - KICK_EDGE / 2.0, 0.0), (start + KICK_EDGE / 2.0, level),
              (end - KICK_EDGE / 2.0, level), (end + KICK_EDGE / 2.0, 0.0)]
    points += [(time, 0.0) for time in sorted(times)]
    return points


# Take the 5 ns step here, at some 20 % more time: at 20 ns the residual of
# 15 uV at tt came out 6 uV low, where runs at 5 ns and at reltol 1e-6 agree
# to 0.2 uV.
def cm_step_run(env, spec, sizing, input_cm, charge, label, t_max=CM_STEP_LIMIT):
    period = 1.0 / spec.sampling_rate
    ports = sizing["ports"]
    cycles = sizing["common_mode"]["settle_in_cycles"] + 1
    point = clocked.predicted(sizing, spec, env["SIGNOFF_CORNER"], input_cm)
    case = clocked.Case(f"{clocked.end_name(input_cm)}_{label}", input_cm, 1, 0.0)
    vref_cm, zero = ports["vref_cm"], case.zero_input(spec)
    rise = clocked.phase_intervals(cycles, period)["phi1"][cycles - 1][0]
    pulse_end = rise + KICK_DELAY + KICK_WIDTH
    times = {"t_kick": pulse_end + KICK_READ, "t_first": pulse_end + DECAY_START,
             "t_second": pulse_end + DECAY_START + DECAY_SPAN,
             "t_end": clocked.end_of_phase1(cycles, period)}
    text = _templates.get_template("cm_step.sp.j2").render(
        name=case.name, charge=charge, corner=env["SIGNOFF_CORNER"],
        header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
        load=next_stage(env, spec, sizing),
        ibias=ports["ibias_ua"] * 1e-6, vcmi=ports["vcmi"],
        vcmo=sizing["common_mode"]["vcmo"],
        vrefp=vref_cm + case.reference(spec), vrefn=vref_cm - case.reference(spec),
        vinp=input_cm + zero / 2.0, vinn=input_cm - zero / 2.0,
        kick=pwl_text(kick_points(rise, charge, times.values())),
        clocks=clocked.clock_sources(cycles, period, float(env["SIGNOFF_VDD"])),
        ic={"vx": point.vx, "cmfb": point.cmfb, "vocm": point.vocm},
        t_stop=times["t_end"] + 2e-9, t_max=t_max, **times)
    output = simulate(text, env["SIGNOFF_DIR"], case.name)
    values = clocked.figures(output, ("vocm_kick", "vocm_first", "vocm_second", "vocm_end",
                                      "vx_end"))
    return case.name, values, clocked.loop_check(point, values["vx_end"], values["vocm_end"])


def cm_step(env):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    runs, open_loops = [], []
    for charge, label in ((0.0, "plain"), (KICK_CHARGE, "kick")):
        name, values, misses = cm_step_run(env, spec, sizing, spec.input_cm_min, charge,
                                           label)
        print(f"{name}_vx_v = {values['vx_end']:.6g}")
        print(f"{name}_vocm_v = {values['vocm_end']:.6g}")
        open_loops += [f"{name}: {miss}" for miss in misses]
        runs.append(values)
    if open_loops:
        for line in open_loops:
            print(f"loop open: {line}")
        return

    # kick and its decay
    plain, kicked = runs
    kick, residual, first, second = (kicked[name] - plain[name] for name in
                                     ("vocm_kick", "vocm_end", "vocm_first", "vocm_second"))
    if abs(kick) < 1e-6:
        raise BenchError(f"kick of {kick * 1e3:.4g} mV is too small to judge")
    print(f"kick_mv = {kick * 1e3:.6g}")
    print(f"residual_pct = {100.0 * residual / kick:.6g}")
    try:
        print(f"tau_ns = {clocked.decay_time(first, second, DECAY_SPAN) * 1e9:.6g}")
    except BenchError as err:
        print(f"no tau_ns: {err}")

    # sizing's prediction
    predicted = sizing["common_mode"]["corners"][env["SIGNOFF_CORNER"]]
    print(f"predicted_tau_ns = {predicted['cm_tau_ns']:.6g}")
    print(f"predicted_residual_pct = "
          f"{100.0 * predicted['residual_mv'] / predicted['kick_mv']:.6g}")


# ==================================================================
# Coefficient
# ==================================================================
def input_steps(input_cm, changes, levels):
    """PWL points of one input pin: its level changes at each time, over 0.5 ns."""
    points = [(0.0, input_cm + levels[0])]
    for time, level in zip(changes, levels[1:]):
        points += [(time, points[-1][1]), (time + 0.5e-9, input_cm + level)]
    return points


def coefficient_run(env, spec, sizing, input_cm):
    period = 1.0 / spec.sampling_rate
    ports = sizing["ports"]
    settle = SETTLE_IN
    steps = COEFFICIENT_CYCLES
    cycles = settle + 2 * steps
    point = clocked.predicted(sizing, spec, env["SIGNOFF_CORNER"], input_cm)
    name = clocked.end_name(input_cm)

    # the input turns just before the phase 2 that samples it
    phase2 = clocked.phase_intervals(cycles, period)["phi2"]
    changes = [phase2[settle][0] - clocked.LEAD - 0.25e-9,
               phase2[settle + steps][0] - clocked.LEAD - 0.25e-9]
    half = COEFFICIENT_INPUT / 2.0
    text = _templates.get_template("coefficient.sp.j2").render(
        name=name, steps=steps, corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"], load=next_stage(env, spec, sizing),
        ibias=ports["ibias_ua"] * 1e-6, vcmi=ports["vcmi"],
        vcmo=sizing["common_mode"]["vcmo"], vref_cm=ports["vref_cm"],
        vinp=pwl_text(input_steps(input_cm, changes, (0.0, half, -half))),
        vinn=pwl_text(input_steps(input_cm, changes, (0.0, -half, half))),
        clocks=clocked.clock_sources(cycles, period, float(env["SIGNOFF_VDD"])),
        ic={"vx": point.vx, "cmfb": point.cmfb, "vocm": point.vocm},
        t_start=clocked.end_of_phase1(cycles, period, cycle=settle - 1),
        t_turn=clocked.end_of_phase1(cycles, period, cycle=settle + steps - 1),
        t_end=clocked.end_of_phase1(cycles, period),
        t_stop=clocked.end_of_phase1(cycles, period) + 2e-9, t_max=COEFFICIENT_STEP_LIMIT)
    output = simulate(text, env["SIGNOFF_DIR"], f"coefficient_{name}")
    values = clocked.figures(output, ("out_start", "out_turn", "out_end", "vx_end", "vocm_end"))
    return values, clocked.loop_check(point, values["vx_end"], values["vocm_end"])


def coefficient(env):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    names = [clocked.end_name(input_cm) for input_cm in clocked.input_ends(spec)]
    ratios, open_loops = {}, []
    for name, input_cm in zip(names, clocked.input_ends(spec)):
        values, misses = coefficient_run(env, spec, sizing, input_cm)
        print(f"{name}_vx_v = {values['vx_end']:.6g}")
        print(f"{name}_vocm_v = {values['vocm_end']:.6g}")
        if misses:
            open_loops += [f"{name}: {miss}" for miss in misses]
            continue
        up = values["out_turn"] - values["out_start"]
        down = values["out_end"] - values["out_turn"]
        ratios[name] = clocked.coefficient_ratio(up, down, COEFFICIENT_INPUT,
                                                 COEFFICIENT_CYCLES, spec.coefficient)
        print(f"{name}_up_mv = {up * 1e3:.6g}")
        print(f"{name}_down_mv = {down * 1e3:.6g}")
        print(f"{name}_k_ratio = {ratios[name]:.6g}")
    if open_loops:
        for line in open_loops:
            print(f"loop open: {line}")
        return
    worse, value = clocked.worse_end(ratios, names)
    print(f"worse end: {worse}")
    print(f"k_ratio = {value:.6g}")
    print(f"predicted_k_ratio = "
          f"{sizing['predictions'][env['SIGNOFF_CORNER']]['coefficient_ratio']:.6g}")


# ==================================================================
# Finite-gain pole
# ==================================================================
POLE_LEVEL  = 0.2                     # V, differential output held either way
POLE_CYCLES = 10                      # cycles held at each level
POLE_TURN   = 4                       # cycles that carry the output across


def pole_error(first, second, cycles):
    """1 - p of the integrator's pole from two held levels: each is (start, end)
    of the differential output over the same number of cycles with zero input,
    so a constant drift a cycle cancels between them."""
    (a0, a1), (b0, b1) = first, second
    levels = 0.5 * (a0 + a1) - 0.5 * (b0 + b1)
    if not all(math.isfinite(value) for value in (a0, a1, b0, b1)) or abs(levels) < 1e-3:
        raise BenchError(f"pole: held levels {a0!r}, {a1!r}, {b0!r}, {b1!r} do not differ")
    return -((a1 - a0) - (b1 - b0)) / (cycles * levels)


def pole(env):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    period = 1.0 / spec.sampling_rate
    ports = sizing["ports"]
    settle = sizing["common_mode"]["settle_in_cycles"]
    input_cm = spec.input_cm_min
    cycles = settle + 2 * POLE_CYCLES + POLE_TURN
    point = clocked.predicted(sizing, spec, env["SIGNOFF_CORNER"], input_cm)

    # zero input, then an input that carries the output to the other level
    across = -2.0 * POLE_LEVEL / (spec.coefficient * POLE_TURN)
    phase2 = clocked.phase_intervals(cycles, period)["phi2"]
    starts = (settle + POLE_CYCLES, settle + POLE_CYCLES + POLE_TURN)
    changes = [phase2[cycle][0] - clocked.LEAD - 0.25e-9 for cycle in starts]
    ends = {name: clocked.end_of_phase1(cycles, period, cycle=cycle) for name, cycle in (
        ("a0", settle - 1), ("a1", settle + POLE_CYCLES - 1),
        ("b0", settle + POLE_CYCLES + POLE_TURN - 1), ("b1", cycles - 1))}
    text = _templates.get_template("pole.sp.j2").render(
        corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"], load=next_stage(env, spec, sizing),
        ibias=ports["ibias_ua"] * 1e-6, vcmi=ports["vcmi"],
        vcmo=sizing["common_mode"]["vcmo"], vref_cm=ports["vref_cm"],
        vinp=pwl_text(input_steps(input_cm, changes, (0.0, across / 2.0, 0.0))),
        vinn=pwl_text(input_steps(input_cm, changes, (0.0, -across / 2.0, 0.0))),
        clocks=clocked.clock_sources(cycles, period, float(env["SIGNOFF_VDD"])),
        ic={"vx": point.vx, "cmfb": point.cmfb, "vocm": point.vocm,
            "outp": point.vocm + POLE_LEVEL / 2.0, "outn": point.vocm - POLE_LEVEL / 2.0},
        times=ends, t_stop=ends["b1"] + 2e-9, t_max=STEP_LIMIT)
    output = simulate(text, env["SIGNOFF_DIR"], "pole")
    values = clocked.figures(output, ("a0", "a1", "b0", "b1", "vx_end", "vocm_end"))
    print(f"vx_v = {values['vx_end']:.6g}")
    print(f"vocm_v = {values['vocm_end']:.6g}")
    misses = clocked.loop_check(point, values["vx_end"], values["vocm_end"])
    if misses:
        for miss in misses:
            print(f"loop open: {miss}")
        return
    for name in ("a0", "a1", "b0", "b1"):
        print(f"{name}_mv = {values[name] * 1e3:.6g}")
    error = pole_error((values["a0"], values["a1"]), (values["b0"], values["b1"]), POLE_CYCLES)
    print(f"pole_error_ppm = {error * 1e6:.6g}")


# ==================================================================
# OTA gain at the block's operating point
# ==================================================================
def drawn_netlist(env, drawn):
    """The block's netlist with the drawn cells' extractions, in the run folder."""
    cells = {}
    for path in drawn:
        try:
            cells[path] = (ROOT / path).read_text()
        except OSError as err:
            raise BenchError(f"{path}: cannot read the drawn cell ({err})") from None
    netlist = Path(env["SIGNOFF_NETLIST"])
    text = clocked.swap_cells(netlist.read_text(), cells, str(netlist))
    path = Path(env["SIGNOFF_DIR"]) / "drawn.spice"
    path.write_text(text)
    return path


def block_gain(env, drawn):
    spec = load_spec(SPEC)
    sizing = clocked.read_sizing(SIZING)
    block = dict(env, SIGNOFF_NETLIST=str(drawn_netlist(env, drawn)))

    # output common mode and V_X where the refresh has settled, no net charge
    ends, open_loops = {}, []
    for input_cm in clocked.input_ends(spec):
        name, values, misses = cm_step_run(block, spec, sizing, input_cm, 0.0, "block",
                                           t_max=STEP_LIMIT)
        point = clocked.predicted(sizing, spec, env["SIGNOFF_CORNER"], input_cm)
        end = clocked.end_name(input_cm)
        print(f"{end}_vx_v = {values['vx_end']:.6g}")
        print(f"{end}_vocm_v = {values['vocm_end']:.6g}")
        print(f"{end}_vocm_predicted_v = {point.vocm:.6g}")
        open_loops += [f"{name}: {miss}" for miss in misses]
        ends[end] = values
    if open_loops:
        for line in open_loops:
            print(f"loop open: {line}")
        return

    # the dc_gain testbench at the lower output common mode and both V_X levels
    vcmo = min(values["vocm_end"] for values in ends.values())
    vx_levels = [ends[clocked.end_name(input_cm)]["vx_end"] for input_cm in clocked.input_ends(spec)]
    deck = clocked.gain_deck(GAIN_DECK.read_text(), env["SIGNOFF_HEADER"], block["SIGNOFF_NETLIST"],
                             vcmo, vx_levels)
    output = simulate(deck, env["SIGNOFF_DIR"], "dc_gain_block")
    print(f"vcmo_v = {vcmo:.6g}")
    misses = [line for line in output.splitlines() if line.startswith("loop open:")]
    if misses:
        for line in misses:
            print(line)
        return
    values = clocked.figures(output, clocked.SWING_GAINS)
    for name in clocked.SWING_GAINS:
        print(f"{name} = {values[name]:.6g}")
    worst, value = clocked.least(values, clocked.SWING_GAINS)
    print(f"least: {worst}")
    print(f"gain_db = {value:.6g}")


# ==================================================================
# Command line
# ==================================================================
BENCHES = {"settling": settling, "supply": supply, "cm_step": cm_step,
           "coefficient": coefficient, "pole": pole, "block_gain": block_gain,
           "crossing_settling": crossing_settling}
DRAWN   = ("block_gain", "crossing_settling")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/integrator/run.py")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--drawn", nargs="+", metavar="NETLIST", default=[],
                        help="extracted cells put in place of their schematics "
                             f"({', '.join(DRAWN)})")
    args = parser.parse_args(argv)
    if (args.bench in DRAWN) != bool(args.drawn):
        parser.error(f"--drawn goes with {' and '.join(DRAWN)}, which need it")
    try:
        if args.bench in DRAWN:
            BENCHES[args.bench](environment(), args.drawn)
        else:
            BENCHES[args.bench](environment())
    except (BenchError, OSError, KeyError) as err:
        print(f"{args.bench}: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
