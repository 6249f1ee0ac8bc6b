# ------------------------------------------------------------------
# clocked.py  clocks, cases and figures of the integrator benches
# ------------------------------------------------------------------
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from icefloe.sizing.method import NON_OVERLAP

ADVANCE = 1e-9          # advanced phases open this much before their phase
EDGE    = 0.2e-9        # clock rise and fall time, 0 to 100 %
HOLD_PERIODS = 20       # phase 1 of the reference run is held this long
LEAD    = NON_OVERLAP + EDGE
CHECK_SIGMAS = 4.0      # loop check: predicted sigma of the common-mode error
CHECK_FLOOR  = 2e-3     # loop check: and this much more, V
DECAY_FLOOR  = 0.01     # decay: least second difference, share of the first

PHASES = ("phi1", "phi1a", "phi2", "phi2a")


class BenchError(ValueError):
    pass


# ==================================================================
# Clocks
# ==================================================================
def phase_intervals(cycles, period, hold=0.0):
    """High intervals (50 % points) of every phase; each cycle samples in phase 2
    and integrates in phase 1. A hold stretches the last phase 1 to that length.

    The schedule starts one gap early, so that phase 2 is already high at the
    operating point and every sampling plate has a DC path there.
    """
    if cycles < 1:
        raise BenchError(f"clock: {cycles} cycles, needs at least one")
    half = period / 2.0
    intervals = {name: [] for name in PHASES}
    for cycle in range(cycles):
        start = cycle * period - LEAD
        two = (start + NON_OVERLAP, start + half - NON_OVERLAP)
        one_end = start + period - NON_OVERLAP
        if hold and cycle == cycles - 1:
            one_end = start + half + NON_OVERLAP + hold
        one = (start + half + NON_OVERLAP, one_end)
        intervals["phi2"].append(two)
        intervals["phi2a"].append((two[0], two[1] - ADVANCE))
        intervals["phi1"].append(one)
        intervals["phi1a"].append((one[0], one[1] - ADVANCE))
    return intervals


def pwl_points(intervals, high):
    """(time, volts) of a 0-to-high pulse train, each edge centred on its 50 % point."""
    first = intervals[0][0] - EDGE / 2.0
    points = [(0.0, high if first <= 0.0 else 0.0)]
    for rise, fall in intervals:
        for centre, before, after in ((rise, 0.0, high), (fall, high, 0.0)):
            for time, value in ((centre - EDGE / 2.0, before), (centre + EDGE / 2.0, after)):
                if time > points[-1][0]:
                    points.append((time, value))
    return points


def end_of_phase1(cycles, period, hold=0.0, cycle=None):
    """Time just before the advanced phase 1 of a cycle opens (the last by default)."""
    intervals = phase_intervals(cycles, period, hold)["phi1a"]
    return intervals[cycles - 1 if cycle is None else cycle][1] - EDGE


def clock_sources(cycles, period, high, hold=0.0):
    """PWL sources of the four phases and their complements."""
    lines = []
    for name, intervals in phase_intervals(cycles, period, hold).items():
        for suffix, invert in (("", False), ("b", True)):
            points = pwl_points(intervals, high)
            if invert:
                points = [(time, high - value) for time, value in points]
            text = " ".join(f"{time * 1e9:.4f}n {value:.4g}" for time, value in points)
            lines.append(f"V{name}{suffix} {name}{suffix} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def read_pwl(text):
    """Points of every PWL source in a deck, by node name."""
    found = {}
    for match in re.finditer(r"^V\w+ (\w+) 0 pwl\(([^)]*)\)", text, flags=re.MULTILINE):
        values = match.group(2).split()
        if len(values) % 2:
            raise BenchError(f"source of {match.group(1)}: odd count of PWL values")
        points = []
        for time, value in zip(values[::2], values[1::2]):
            points.append((_number(time), float(value)))
        found[match.group(1)] = points
    return found


def crossings(points, level):
    """Times where a PWL waveform crosses a level, with +1 rising or -1 falling."""
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            time = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            found.append((time, 1 if v1 > v0 else -1))
    return found


def _number(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


# ==================================================================
# Sizing values
# ==================================================================
@dataclass
class Predicted:
    vx:     float
    vocm:   float
    cmfb:   float
    sigma:  float

    @property
    def tolerance(self):
        return CHECK_SIGMAS * self.sigma + CHECK_FLOOR


def read_sizing(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no sizing result")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as err:
        raise BenchError(f"{path}: not valid JSON ({err})") from err


def _key(data, *keys):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"sizing result: no {'.'.join(keys)}")
        value = value[key]
    return value


def next_stage_counts(sizing):
    """tgate units of the next stage's load and reset switches."""
    counts = {}
    for kind in ("load", "reset"):
        value = _key(sizing, "common_mode", "next_stage", kind, "fingers")
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise BenchError(f"sizing result: common_mode.next_stage.{kind}.fingers is "
                             f"{value!r}, expected a whole number of at least 1")
        counts[kind] = value
    return counts


def input_ends(spec):
    return (spec.input_cm_min, spec.input_cm_max)


def end_name(input_cm):
    """Name of an input common-mode end in the printed figures, e.g. cm020."""
    return f"cm{round(input_cm * 100):03d}"


def predicted_x(sizing, corner, input_cm):
    """V_X of the sizing's charge balance at a corner and input common mode."""
    rows = [row for row in _key(sizing, "x_balance")
            if isinstance(row, dict) and row.get("condition") == corner
            and isinstance(row.get("input_cm"), (int, float))
            and abs(row["input_cm"] - input_cm) <= 1e-9]
    if len(rows) != 1:
        raise BenchError(f"sizing result: {len(rows)} x_balance rows at {corner} and input "
                         f"common mode {input_cm:.3f} V, expected one")
    value = rows[0].get("vx")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"sizing result: x_balance at {corner}, {input_cm:.3f} V has no V_X")
    return value


def predicted(sizing, spec, corner, input_cm, x_corner=None):
    """V_X, output common mode and control node that the sizing predicts; V_X
    from x_corner's charge balance where given, since the sizing works it out at
    the sign-off corners only."""
    ports = _key(sizing, "ports")
    ideal = _key(ports, "vref_cm") + 2.0 * (_key(ports, "vcmi") - input_cm)
    vcmo = _key(sizing, "common_mode", "vcmo")
    points = [point for point in _key(sizing, "common_mode", "points")
              if point.get("condition") == corner]
    if not points:
        raise BenchError(f"sizing result: no common-mode point at {corner}")
    point = min(points, key=lambda row: abs(row["vx"] - ideal))
    if abs(point["vx"] - ideal) > 1e-6:
        raise BenchError(f"sizing result: no common-mode point at {corner} and V_X {ideal:.3f} V")
    return Predicted(vx=predicted_x(sizing, x_corner or corner, input_cm),
                     vocm=vcmo + point["output_error_mv"] * 1e-3, cmfb=point["cmfb"],
                     sigma=point["output_sigma_mv"] * 1e-3)


def condition_name(sizing, corner, process, vdd, temp):
    """The sizing's condition of a run: the crossing of the corner table at this
    process, supply and temperature where the sizing predicts one, else the
    sign-off corner."""
    crossing = f"{process} at {vdd:.2f} V, {temp:g} C"
    points = _key(sizing, "common_mode", "points")
    if any(isinstance(point, dict) and point.get("condition") == crossing for point in points):
        return crossing
    return corner


def loop_check(prediction, vx, vocm):
    """Reasons the run did not reach its predicted point; empty when it did."""
    misses = []
    for name, value, target in (("V_X", vx, prediction.vx),
                                ("output common mode", vocm, prediction.vocm)):
        if not math.isfinite(value):
            misses.append(f"{name} is not a number")
        elif abs(value - target) > prediction.tolerance:
            misses.append(f"{name} {value:.4f} V misses {target:.4f} V by "
                          f"{abs(value - target) * 1e3:.1f} mV (allowed "
                          f"{prediction.tolerance * 1e3:.1f} mV)")
    return misses


# ==================================================================
# Settling cases
# ==================================================================
@dataclass
class Case:
    name:      str
    input_cm:  float
    sign:      int          # reference sign: +1 drives vrefp high
    start:     float        # differential output at the start of the step, V

    def reference(self, spec):
        return self.sign * spec.reference

    def zero_input(self, spec):
        """Differential input that moves no charge against this reference."""
        return self.reference(spec)

    def step_input(self, spec):
        return self.reference(spec) - self.sign * spec.largest_step

    def step(self, spec):
        return -self.sign * spec.coefficient * spec.largest_step


def settling_cases(spec):
    """Both input common-mode ends, both reference signs, and the output starting at
    zero, at the swing end that the step leaves and where it ends at the other."""
    cases = []
    swing = spec.output_swing
    for input_cm in input_ends(spec):
        for sign in (1, -1):
            step = -sign * spec.coefficient * spec.largest_step
            starts = (("zero", 0.0),
                      ("from_end", math.copysign(swing, -step)),
                      ("to_end", math.copysign(swing, step) - step))
            for label, start in starts:
                ref = "pos" if sign > 0 else "neg"
                cases.append(Case(f"{end_name(input_cm)}_{ref}_{label}", input_cm,
                                  sign, start))
    return cases


def _every_number(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"no number for {', '.join(bad)}")


def worst_case(values, names):
    """Name and value of the greatest error; every case must have a value."""
    _every_number(values, names)
    name = max(names, key=lambda item: (values[item], item))
    return name, values[name]


def greatest(values, names):
    """Name and value of the greatest figure; every name must have a value."""
    return worst_case(values, names)


def settling_error(normal, held, start):
    """Settling error in % of the step, from the end values of both runs."""
    step = held - start
    if abs(step) < 1e-6:
        raise BenchError(f"step of {step * 1e3:.3f} mV is too small to judge")
    return 100.0 * abs(normal - held) / abs(step)


def line_back(times, values, at=0.0):
    """Value at a time of the least-squares line through the held output's
    points, each time from the normal end of phase 1."""
    times, values = list(times), list(values)
    if len(times) != len(values) or len(times) < 2:
        raise BenchError(f"held line: {len(times)} times and {len(values)} values, "
                         "expected as many of each and at least two")
    if not all(math.isfinite(value) for value in times + values):
        raise BenchError("held line: a time or value is not a number")
    mean_t, mean_v = sum(times) / len(times), sum(values) / len(values)
    spread = sum((time - mean_t) ** 2 for time in times)
    if spread <= 0.0:
        raise BenchError("held line: every point is at the same time")
    slope = sum((time - mean_t) * (value - mean_v)
                for time, value in zip(times, values)) / spread
    return mean_v + slope * (at - mean_t)


# ==================================================================
# Common-mode step
# ==================================================================
def coefficient_ratio(up, down, vin, cycles, coefficient):
    """k over its target from the output moved by +vin over some cycles (up) and
    by -vin over as many (down); a constant drift per cycle, such as the OTA
    offset's, cancels in the difference."""
    for name, value in (("up", up), ("down", down), ("vin", vin)):
        if not math.isfinite(value):
            raise BenchError(f"coefficient: {name} is not a number")
    if vin <= 0.0 or cycles < 1 or coefficient <= 0.0:
        raise BenchError(f"coefficient: input {vin!r}, {cycles!r} cycles and k "
                         f"{coefficient!r} must be positive")
    return (up - down) / (2.0 * cycles * vin) / coefficient


def worse_end(ratios, names):
    """(name, ratio) of the end whose ratio lies furthest from 1; every name must
    have a finite ratio."""
    missing = [name for name in names if name not in ratios]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(ratios[name]):
            raise BenchError(f"{name}: ratio is not a number")
    worst = max(names, key=lambda name: abs(ratios[name] - 1.0))
    return worst, ratios[worst]


def decay_time(first, second, span):
    """Time constant of an exponential that falls from first to second in span."""
    if not (math.isfinite(first) and math.isfinite(second)):
        raise BenchError("decay: a difference is not a number")
    if first * second <= 0.0:
        raise BenchError(f"decay: {first * 1e3:.4g} mV and {second * 1e3:.4g} mV "
                         "do not have the same sign")
    if abs(second) <= DECAY_FLOOR * abs(first):
        raise BenchError(f"decay: {second * 1e3:.4g} mV is not above "
                         f"{DECAY_FLOOR:.0%} of {first * 1e3:.4g} mV")
    if abs(second) >= abs(first):
        raise BenchError(f"decay: {first * 1e3:.4g} mV does not fall, "
                         f"{second * 1e3:.4g} mV after {span * 1e9:.4g} ns")
    return span / math.log(first / second)


# ==================================================================
# ngspice output
# ==================================================================
FIGURE = re.compile(r"^(\w+) = (\S+)$", flags=re.MULTILINE)


def figures(text, names):
    """Values printed as 'name = number'; every name must be there exactly once."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value}: not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


# ==================================================================
# Drawn cells in the block's netlist
# ==================================================================
SUBCKT = re.compile(r"^\.subckt[ \t]+(\S+)([^\n]*(?:\n\+[^\n]*)*)", flags=re.MULTILINE | re.IGNORECASE)
ENDS   = re.compile(r"^\.ends\b[ \t]*(\S*)[ \t]*$", flags=re.MULTILINE | re.IGNORECASE)


def subcircuits(text, where):
    """(name, ports, start, end) of every subcircuit of a netlist text, in order."""
    found = []
    for match in SUBCKT.finditer(text):
        name = match.group(1).lower()
        ports = [word.lower() for word in match.group(2).replace("\n+", " ").split()]
        ends = ENDS.search(text, match.end())
        if ends is None:
            raise BenchError(f"{where}: .subckt {name} has no .ends")
        if ends.group(1) and ends.group(1).lower() != name:
            raise BenchError(f"{where}: .subckt {name} is closed by '.ends {ends.group(1)}'")
        found.append((name, ports, match.start(), ends.end()))
    return found


def swap_cells(netlist, cells, where="netlist"):
    """The netlist with each schematic subcircuit replaced by a drawn cell's own.

    cells maps a label (the drawn netlist's path) to its text, which must hold
    exactly one subcircuit with the name and ports of one schematic subcircuit.
    """
    text = netlist
    for label, drawn in cells.items():
        found = subcircuits(drawn, label)
        if len(found) != 1:
            raise BenchError(f"{label}: {len(found)} subcircuits, expected one drawn cell")
        name, ports, _, _ = found[0]
        matches = [row for row in subcircuits(text, where) if row[0] == name]
        if len(matches) != 1:
            raise BenchError(f"{where}: {len(matches)} subcircuits named {name}, expected one")
        _, schematic, start, end = matches[0]
        if ports != schematic:
            raise BenchError(f"{label}: ports of {name} are {' '.join(ports)}, the schematic's "
                             f"are {' '.join(schematic)}")
        text = text[:start] + f"* {name} as drawn, from {label}\n" + drawn.strip() + "\n" \
            + text[end:]
    return text


# ==================================================================
# OTA gain at the block's operating point
# ==================================================================
SWING_GAINS = ("gain_top_low_db", "gain_top_high_db", "gain_bottom_low_db", "gain_bottom_high_db")


def _replace_once(text, pattern, line, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"gain deck: {len(found)} lines of {what}, expected one")
    return re.sub(pattern, line, text, flags=re.MULTILINE)


def gain_deck(deck, header, netlist, vcmo, vx_ends):
    """The dc_gain testbench with its own models and cells, its output common mode at
    vcmo and its two V_X levels at vx_ends."""
    if len(vx_ends) != 2 or not all(math.isfinite(value) for value in (vcmo, *vx_ends)):
        raise BenchError(f"gain deck: output common mode {vcmo!r} and V_X {vx_ends!r} "
                         "must be three numbers")
    text = _replace_once(deck, r"^Vcmo\s+vcmo 0 dc \S+$", f"Vcmo  vcmo 0 dc {vcmo:.6g}",
                         "the vcmo source")
    for index, value in enumerate(vx_ends):
        text = _replace_once(text, rf"^let vx_ends\[{index}\] = \S+$",
                             f"let vx_ends[{index}] = {value:.6g}", f"V_X level {index}")
    title, _, rest = text.partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def least(values, names):
    """Name and value of the least figure; every name must have a finite value."""
    _every_number(values, names)
    name = min(names, key=lambda item: (values[item], item))
    return name, values[name]
