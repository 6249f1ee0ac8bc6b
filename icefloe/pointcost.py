# ------------------------------------------------------------------
# pointcost.py  cost of a bias point, batch against one process each
# ------------------------------------------------------------------
import argparse
import math
import re
import resource
import sys
import time
import zipfile
import zlib
from pathlib import Path
from typing import NamedTuple

import jinja2
import numpy as np

from icefloe import characterise, grid, rawfile, results, spice

GENERATOR = "icefloe.pointcost"
TEMPLATE  = "point.sp.j2"
NAME      = "dut"

# Point numbers are spread over the grid by a fixed permutation. The kind
# is the fastest digit, so the kinds alternate. Each further axis steps by
# a multiplier near the golden ratio of its length when its own digit of
# the point number changes, and is shifted by an irrational fraction of the
# faster digits. A short list then reaches most values of every axis, while
# the whole grid is still one permutation, so no two points coincide.
GOLDEN  = (math.sqrt(5.0) - 1.0) / 2.0
SHIFTS  = tuple(math.sqrt(prime) for prime in (2, 3, 5, 7, 11, 13))

# Quantities compared with the batch table, each with the magnitude below
# which its difference is taken against this floor (A/um, S/um). At zero
# VDS both methods return rounding noise only, up to 1e-26.
COMPARED = {"id_w": 1.0e-18, "gm_w": 1.0e-18}

# The table is float32 and the single run prints ten digits. A 25 mV step
# of VGS moves id by percents and 1 C moves it by about 0.1 %, so a
# difference above this limit means the two runs did not simulate the same
# point.
AGREEMENT = 1.0e-5

FREQUENCY_TOLERANCE = 1.0e-9

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_PRINTED = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
_ANALYSIS = re.compile(r"^\s*Doing analysis at TEMP = (\S+)", re.MULTILINE)

_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(characterise.TEMPLATES),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)


class PointCostError(ValueError):
    """A cost measurement or comparison that cannot be trusted."""


class Point(NamedTuple):
    kind: str
    l:    float
    wf:   float
    temp: float
    vsb:  float
    vgs:  float
    vds:  float


def _own_core_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def _check_corner(spec, corner):
    if corner not in spec.corners:
        raise PointCostError(f"corner {corner!r} is not a corner of {spec.path} "
                             f"({', '.join(spec.corners)})")


# ==================================================================
# Points
# ==================================================================
def _axes(spec):
    """Grid axes in permutation order, the fastest first."""
    axes = grid.expected(spec)
    result = [("kind", list(characterise.KINDS))]
    for name in ("temp", "wf", "vsb", "l", "vgs", "vds"):
        result.append((name, [float(value) for value in axes[name]]))
    return result


def grid_size(spec):
    return math.prod(len(values) for _, values in _axes(spec))


def multiplier(length):
    """Whole number prime to length, nearest to its golden ratio."""
    candidates = [value for value in range(1, length + 1) if math.gcd(value, length) == 1]
    return min(candidates, key=lambda value: (abs(value - GOLDEN * length), value))


def _digits(number, lengths, multipliers):
    result = []
    faster = 1
    for axis, (length, step) in enumerate(zip(lengths, multipliers)):
        own = number // faster % length
        shift = 0
        if axis > 0:
            shift = math.floor(length * (number % faster * SHIFTS[axis - 1] % 1.0))
        result.append((step * own + shift) % length)
        faster *= length
    return result


def choose_points(count, spec):
    """A fixed list of count distinct grid points, the two kinds alternating."""
    axes = _axes(spec)
    size = grid_size(spec)
    if isinstance(count, bool) or not isinstance(count, int):
        raise PointCostError(f"point count {count!r} is not a whole number")
    if count < 1:
        raise PointCostError(f"point count {count} is below 1")
    if count > size:
        raise PointCostError(f"point count {count} is above the {size} points of the grid")

    # Number 0 is the zero-bias corner, where no current flows, so the list
    # starts at 1. Number size maps to that corner last.
    lengths = [len(values) for _, values in axes]
    multipliers = [multiplier(length) for length in lengths]
    points = []
    for number in range(1, count + 1):
        digits = _digits(number % size, lengths, multipliers)
        values = {name: axis[digit] for (name, axis), digit in zip(axes, digits)}
        points.append(Point(**values))
    return points


def _check_point(point):
    if not isinstance(point, Point):
        raise PointCostError(f"{point!r} is not a bias point")
    if point.kind not in characterise.KINDS:
        raise PointCostError(f"{point}: kind {point.kind!r} is not one of "
                             f"{', '.join(characterise.KINDS)}")
    for field in Point._fields[1:]:
        value = getattr(point, field)
        if not results.is_number(value):
            raise PointCostError(f"{point}: {field} = {value!r} is not a finite number")
    if point.l <= 0 or point.wf <= 0:
        raise PointCostError(f"{point}: the device size must be positive")


# ==================================================================
# Single points
# ==================================================================
def _volts(value):
    return f"{value + 0.0:.9g}"


def render(point, spec, corner, library):
    _check_point(point)
    sign = 1.0 if point.kind == "nfet" else -1.0
    area, perimeter = grid.diffusion(point.wf)
    return _environment.get_template(TEMPLATE).render(
        kind=point.kind,
        corner=corner,
        library=library,
        generator=GENERATOR,
        template=f"icefloe/templates/{TEMPLATE}",
        name=NAME,
        model=spec.nfet if point.kind == "nfet" else spec.pfet,
        w=f"{point.wf:g}",
        l=f"{point.l:g}",
        ad=round(area, 6),
        pd=round(perimeter, 6),
        temp=f"{point.temp:g}",
        vgs=_volts(point.vgs),
        vds=_volts(point.vds),
        vsb=_volts(point.vsb),
        gate=_volts(sign * point.vgs),
        drain=_volts(sign * point.vds),
        body=_volts(-sign * point.vsb),
        quantities=[quantity for quantity, *_ in characterise.DEVICE_QUANTITIES],
        noise_freq=[f"{value:g}" for value in grid.NOISE_FREQ],
    )


def read_output(output, temp):
    """Op values and drain-current noise densities of one single-point run at temp."""
    quantities = [quantity for quantity, *_ in characterise.DEVICE_QUANTITIES]
    expected = [f"op_{quantity}" for quantity in quantities] + \
        ["freq_low", "freq_high", "noise_low", "noise_high"]
    printed = {}
    for line in output.splitlines():
        match = _PRINTED.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, text = match.groups()
        if name in printed:
            raise PointCostError(f"output holds {name} twice")
        if not re.fullmatch(_NUMBER, text) or not math.isfinite(float(text)):
            raise PointCostError(f"cannot read the output line {line.strip()!r}")
        printed[name] = float(text)

    missing = [name for name in expected if name not in printed]
    if missing:
        raise PointCostError(f"output lacks {', '.join(missing)}")
    if not any(line.strip() == "point done" for line in output.splitlines()):
        raise PointCostError("output does not reach the end of the deck")
    # op and noise must both run at the point's temperature
    temps = _ANALYSIS.findall(output)
    if len(temps) != 2 or any(not re.fullmatch(_NUMBER, text)
                              or abs(float(text) - temp) > 1e-6 for text in temps):
        raise PointCostError(f"analyses ran at {', '.join(temps) or 'no'} C, "
                             f"expected two at {temp:g} C")
    for name, frequency in zip(("freq_low", "freq_high"), grid.NOISE_FREQ):
        if abs(printed[name] - frequency) > FREQUENCY_TOLERANCE * frequency:
            raise PointCostError(f"noise run at {printed[name]:g} Hz, expected {frequency:g} Hz")

    # the sum is 1 ohm, so the density in V is the drain current's in A
    values = {quantity: printed[f"op_{quantity}"] for quantity in quantities}
    values["sid"] = [printed["noise_low"] ** 2, printed["noise_high"] ** 2]
    return values


def run_single(point, spec, corner, folder):
    """Run one point in its own ngspice process; return its values and core-seconds."""
    _check_corner(spec, corner)
    deck = render(point, spec, corner, spice.kit_library())
    before = spice.children_core_seconds()
    output = spice.run(deck, folder, name="point.sp")
    core_seconds = spice.children_core_seconds() - before
    if not core_seconds > 0:
        raise PointCostError(f"{folder}: no processor time was recorded for the run")
    try:
        return read_output(output, point.temp), core_seconds
    except PointCostError as err:
        raise PointCostError(f"{folder}: {err}") from err


# ==================================================================
# Batch table
# ==================================================================
def batch_points(spec):
    """Device-points of one corner's batch run, by analysis."""
    axes = grid.expected(spec)
    devices = len(characterise.devices(spec))
    temps = len(axes["temp"])
    return {
        "dc":     devices * temps * len(axes["vsb"]) * len(axes["vgs"]) * len(axes["vds"]),
        "noise":  devices * temps * len(axes["noise_vds"]) * len(axes["noise_vgs"]),
        "switch": len(characterise.switches(spec)) * temps * len(axes["tg_vdd"])
                  * len(axes["tg_node"]),
    }


def _axis_index(axis, value, name, path):
    matches = np.flatnonzero(np.abs(axis - value) <= grid.TOLERANCE)
    if len(matches) != 1:
        raise PointCostError(f"{path}: {name} = {value:g} is not a point of the table")
    return int(matches[0])


def table_values(path, points):
    """Batch id_w and gm_w at every point, read from a corner table."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as table:
            arrays = {key: table[key] for key in table.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error) as err:
        raise PointCostError(f"{path}: cannot read the table ({err})") from err

    names = ("temp", "l", "wf", "vsb", "vgs", "vds")
    for name in names:
        if name not in arrays:
            raise PointCostError(f"{path}: no axis {name}")
    shape = tuple(len(arrays[name]) for name in names)

    result = []
    for point in points:
        _check_point(point)
        where = tuple(_axis_index(arrays[name], getattr(point, name), name, path)
                      for name in names)
        values = {}
        for quantity in COMPARED:
            key = f"{point.kind}/{quantity}"
            if key not in arrays:
                raise PointCostError(f"{path}: no table {key}")
            if arrays[key].shape != shape:
                raise PointCostError(f"{path}: {key} has shape {arrays[key].shape}, "
                                     f"expected {shape}")
            value = float(arrays[key][where])
            if not math.isfinite(value):
                raise PointCostError(f"{path}: {key} is not finite at {point}")
            values[quantity] = value
        result.append(values)
    return result


def per_width(point, values):
    """Single-run values in the table's form: magnitudes per um of width."""
    result = {}
    for quantity, name, sign, divide in characterise.DEVICE_QUANTITIES:
        if name in COMPARED:
            result[name] = sign * values[quantity] / (point.wf if divide else 1.0)
    return result


def relative_difference(single, batch, floor):
    return abs(single - batch) / max(abs(single), abs(batch), floor)


def agreement(singles, batches):
    """Largest relative difference of each compared quantity, and its point."""
    if not isinstance(singles, list) or not isinstance(batches, list) or not singles:
        raise PointCostError("no single results to compare with the table")
    if len(singles) != len(batches):
        raise PointCostError(f"{len(singles)} single results against {len(batches)} "
                             "table values")
    result = {"limit": AGREEMENT}
    for quantity, floor in COMPARED.items():
        differences = []
        for single, batch in zip(singles, batches):
            if not isinstance(single, dict) or not isinstance(batch, dict) \
                    or quantity not in single or quantity not in batch:
                raise PointCostError(f"no {quantity} to compare")
            if not results.is_number(single[quantity]) or not results.is_number(batch[quantity]):
                raise PointCostError(f"{quantity} is not a finite number")
            differences.append(relative_difference(single[quantity], batch[quantity], floor))
        worst = max(range(len(differences)), key=differences.__getitem__)
        result[quantity] = {"largest": differences[worst], "point": worst}
    result["largest"] = max(result[quantity]["largest"] for quantity in COMPARED)
    return result


# ==================================================================
# Summary
# ==================================================================
def _positive(value, what):
    if not results.is_number(value) or value <= 0:
        raise PointCostError(f"{what} = {value!r} is not a positive number")
    return float(value)


def summarise(batch_core, batch_wall, counts, single_core):
    """Cost per point of both methods and their ratio."""
    batch_core = _positive(batch_core, "batch core-seconds")
    batch_wall = _positive(batch_wall, "batch wall seconds")
    if not isinstance(counts, dict):
        raise PointCostError(f"batch point counts {counts!r} are not a table")
    for key in ("dc", "noise", "switch"):
        value = counts.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise PointCostError(f"batch {key} points = {value!r} is not a positive count")
    if not isinstance(single_core, (list, tuple)) or not single_core:
        raise PointCostError("no single-point timing")
    single_core = [_positive(value, f"single point {number} core-seconds")
                   for number, value in enumerate(single_core)]

    per_point = batch_core / counts["dc"]
    mean = sum(single_core) / len(single_core)
    return {
        "batch": {
            "core_seconds":           batch_core,
            "wall_seconds":           batch_wall,
            "dc_points":              counts["dc"],
            "noise_points":           counts["noise"],
            "switch_points":          counts["switch"],
            "core_seconds_per_point": per_point,
        },
        "single": {
            "points":             len(single_core),
            "core_seconds_mean":  mean,
            "core_seconds_min":   min(single_core),
            "core_seconds_max":   max(single_core),
        },
        "ratio": mean / per_point,
    }


# ==================================================================
# Measurement
# ==================================================================
def measure(spec, corner, count, folder):
    """Batch corner once, then count single points, timed side by side."""
    _check_corner(spec, corner)
    points = choose_points(count, spec)
    folder = Path(folder)

    # batch
    children, own = spice.children_core_seconds(), _own_core_seconds()
    batch_wall = characterise.build_corner(spec, corner, folder / "batch")
    batch_core = spice.children_core_seconds() - children
    python_core = _own_core_seconds() - own

    # single points, one after another
    rows = []
    for number, point in enumerate(points):
        start = time.monotonic()
        values, core_seconds = run_single(point, spec, corner,
                                          folder / "single" / f"{number:03d}")
        rows.append({"point": point._asdict(), "core_seconds": core_seconds,
                     "wall_seconds": time.monotonic() - start, "values": values})

    # comparison
    batches = table_values(characterise.table_path(folder / "batch", corner), points)
    singles = [per_width(point, row["values"]) for point, row in zip(points, rows)]
    for row, single, batch in zip(rows, singles, batches):
        row["single_table"] = single
        row["batch_table"] = batch

    result = {"corner": corner, "spec": spec.path, "library": str(spice.kit_library())}
    result.update(summarise(batch_core, batch_wall, batch_points(spec),
                            [row["core_seconds"] for row in rows]))
    result["batch"]["python_core_seconds"] = python_core
    result["single"]["wall_seconds_mean"] = sum(row["wall_seconds"] for row in rows) / len(rows)
    result["agreement"] = agreement(singles, batches)
    result["points"] = rows
    return result


def check(result):
    """Raise PointCostError unless both methods agree within the limit."""
    found = result.get("agreement") if isinstance(result, dict) else None
    if not isinstance(found, dict):
        raise PointCostError("result holds no comparison with the batch table")
    for quantity in COMPARED:
        entry = found.get(quantity)
        if not isinstance(entry, dict) or not results.is_number(entry.get("largest")):
            raise PointCostError(f"result holds no {quantity} difference")
        if entry["largest"] > AGREEMENT:
            raise PointCostError(f"{quantity} of point {entry.get('point')} differs from the "
                                 f"batch table by {entry['largest']:.3g}, more than "
                                 f"{AGREEMENT:g}, so the cost comparison is void")
    return result


def write(result, path):
    return results.write_json(result, path, PointCostError)


def report(result):
    batch, single = result["batch"], result["single"]
    found = result["agreement"]
    lines = [
        f"point cost at the {result['corner']} corner",
        f"{'':24} {'points':>9} {'core-s':>9} {'wall-s':>9} {'core-s/point':>13}",
        f"{'batch, one process':24} {batch['dc_points']:>9} {batch['core_seconds']:>9.1f} "
        f"{batch['wall_seconds']:>9.1f} {batch['core_seconds_per_point']:>13.3e}",
        f"{'single, one per point':24} {single['points']:>9} "
        f"{single['core_seconds_mean'] * single['points']:>9.1f} "
        f"{single['wall_seconds_mean'] * single['points']:>9.1f} "
        f"{single['core_seconds_mean']:>13.3f}",
        f"single core-seconds per point: min {single['core_seconds_min']:.3f}, "
        f"max {single['core_seconds_max']:.3f}",
        f"batch also holds {batch['noise_points']} noise and {batch['switch_points']} "
        f"switch points, and its Python side took {batch['python_core_seconds']:.1f} core-s",
        f"ratio single/batch per point: {result['ratio']:.3g}",
        f"largest difference from the batch table: id {found['id_w']['largest']:.2e}, "
        f"gm {found['gm_w']['largest']:.2e} (limit {found['limit']:g})",
    ]
    return "\n".join(lines)


# ==================================================================
# Entry
# ==================================================================
def main(argv=None):
    from icefloe.spec import SpecError, load_spec

    parser = argparse.ArgumentParser(
        prog="python -m icefloe.pointcost",
        description="cost per bias point of the batch sweep against one ngspice run per point")
    parser.add_argument("--spec", default="specs/cp_integrator.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--points", type=int, default=20)
    parser.add_argument("--out", default="build/pointcost")
    args = parser.parse_args(argv)

    errors = (SpecError, PointCostError, characterise.CharacteriseError, rawfile.RawError,
              spice.SpiceError, OSError)
    try:
        spec = load_spec(args.spec)
        result = measure(spec, args.corner, args.points, Path(args.out))
        path = write(result, Path(args.out) / f"pointcost_{args.corner}.json")
        print(report(result))
        print(f"wrote {path}")
        check(result)
    except errors as err:
        print(f"pointcost: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
