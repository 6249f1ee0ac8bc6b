# ------------------------------------------------------------------
# tables.py  device table reader and lookup
# ------------------------------------------------------------------
import json
import math
import numbers
import struct
import zipfile
import zlib
from pathlib import Path

import numpy as np

from icefloe import grid
from icefloe.cells import KIT

CORNERS   = ("tt", "ss", "ff", "sf", "fs")
DEVICES   = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
GENERATOR = "icefloe.characterise"

# stored quantities and the grid axes they span
BIAS_AXES   = ("temp", "l", "wf", "vsb", "vgs", "vds")
NOISE_AXES  = ("temp", "l", "wf", "noise_vds", "noise_vgs", "freq")
SWITCH_AXES = ("temp", "tg_vdd", "wf", "tg_node")

BIAS_QUANTITIES   = ("id_w", "gm_w", "gds_w", "gmb_w", "cgg_w", "cgs_w", "cgd_w", "cjd_w",
                     "vth", "vdsat")
NOISE_QUANTITIES  = ("sid_w",)
SWITCH_QUANTITIES = ("switch_g_w", "switch_cj_w", "switch_ij_w")

LAYOUT = ([(quantity, BIAS_AXES) for quantity in BIAS_QUANTITIES]
          + [(quantity, NOISE_AXES) for quantity in NOISE_QUANTITIES]
          + [(quantity, SWITCH_AXES) for quantity in SWITCH_QUANTITIES])

# The builder may leave NaN where a point has no result. These three carry
# every bias lookup, so a NaN in them refuses the whole table.
FINITE = ("id_w", "gm_w", "vth")

UNITS = {"temp": "C", "l": "um", "wf": "um", "vsb": "V", "vgs": "V", "vds": "V",
         "noise_vgs": "V", "noise_vds": "V", "freq": "Hz", "tg_vdd": "V", "tg_node": "V"}

# derived quantities, formed at every grid point before interpolation
DERIVED = {
    "gm_id": lambda get, vgs: get("gm_w") / get("id_w"),
    "gain":  lambda get, vgs: get("gm_w") / get("gds_w"),
    "ft":    lambda get, vgs: get("gm_w") / (2.0 * math.pi * get("cgg_w")),
    "vov":   lambda get, vgs: vgs - get("vth"),
    "vgs":   lambda get, vgs: np.broadcast_to(vgs, get("vth").shape),
}

# stored quantities interpolated in log(value) along l and vgs
GEOMETRIC = ("id_w",)

PICKS = ("max", "min")

# a damaged archive surfaces as any of these
_UNREADABLE = (OSError, ValueError, EOFError, zipfile.BadZipFile, zlib.error, struct.error,
               NotImplementedError)


class TableError(ValueError):
    """A device table that is missing or malformed, or a lookup it cannot answer."""


def _tolerance(value):
    # absolute up to 1, relative above, which covers the frequency axis
    return grid.TOLERANCE * max(1.0, abs(value))


def _number(where, name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise TableError(f"{where}: {name}: expected a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"{where}: {name}: expected a finite number, got {value!r}")
    return value


def axis_index(axis, value, name, where):
    """Index of a value that must lie exactly on a grid axis."""
    found = np.flatnonzero(np.abs(np.asarray(axis) - value) < grid.TOLERANCE)
    if found.size != 1:
        raise TableError(f"{where}: {name} = {value} is not on the table grid")
    return int(found[0])


def _point(**bias):
    return " ".join(f"{name}={value:g}" for name, value in bias.items())


# ==================================================================
# Loading
# ==================================================================
def _corners(spec):
    corners = getattr(spec, "corners", None)
    if corners is None or isinstance(corners, str):
        raise TableError(f"specification: corners: expected a list of corners, got {corners!r}")
    corners = tuple(corners)
    if not corners:
        raise TableError("specification: corners: the list is empty")
    for corner in corners:
        if corner not in CORNERS:
            raise TableError(f"{corner}: not a process corner ({', '.join(CORNERS)})")
        if corners.count(corner) > 1:
            raise TableError(f"{corner}: named twice in the specification")
    return corners


def _expected_axes(spec):
    axes = {}
    for name, values in grid.expected(spec).items():
        try:
            values = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as err:
            raise TableError(f"specification: axis {name}: {err}") from err
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise TableError(f"specification: axis {name}: expected finite values, got {values}")
        axes[name] = values
    return axes


def _open(corner, path):
    if not path.is_file():
        raise TableError(f"{corner}: no table at {path}")
    try:
        archive = np.load(path, allow_pickle=False)
    except _UNREADABLE as err:
        raise TableError(f"{corner}: {path} is not a readable npz ({err})") from err
    if not isinstance(archive, np.lib.npyio.NpzFile):
        raise TableError(f"{corner}: {path} is not a readable npz (a single array)")
    return archive


class _Members:
    """Arrays of an open archive, each read into memory when asked for."""

    def __init__(self, corner, path, archive):
        self.corner  = corner
        self.path    = path
        self.archive = archive
        self.names   = set(archive.files)

    def __contains__(self, key):
        return key in self.names

    def __getitem__(self, key):
        try:
            return self.archive[key]
        except _UNREADABLE as err:
            raise TableError(f"{self.corner}: {self.path} is not a readable npz "
                             f"({key}: {err})") from err


def _check_meta(corner, data, devices):
    if "meta" not in data:
        raise TableError(f"{corner}: meta: missing key")
    raw = data["meta"]
    if raw.shape != () or raw.dtype.kind != "U":
        raise TableError(f"{corner}: meta: expected a JSON string, got {raw.dtype} of shape {raw.shape}")
    try:
        meta = json.loads(str(raw))
    except json.JSONDecodeError as err:
        raise TableError(f"{corner}: meta: not valid JSON ({err})") from err
    if not isinstance(meta, dict):
        raise TableError(f"{corner}: meta: expected a JSON object")

    required = {"corner": corner, "kit": KIT, "generator": GENERATOR, "devices": devices}
    for key, value in required.items():
        if key not in meta:
            raise TableError(f"{corner}: meta: {key}: missing key")
        if meta[key] != value:
            raise TableError(f"{corner}: meta: {key} is {meta[key]!r}, expected {value!r}")

    # geometry the builder drew, as the grid defines it
    for key, value in (("diffusion_um", grid.DIFFUSION_UM), ("switch_l_um", grid.SWITCH_L_UM)):
        if key not in meta:
            raise TableError(f"{corner}: meta: {key}: missing key")
        number = meta[key]
        if (isinstance(number, bool) or not isinstance(number, (int, float))
                or abs(number - value) > grid.TOLERANCE):
            raise TableError(f"{corner}: meta: {key} is {number!r}, expected {value}")
    return meta


def _check_axis(corner, name, data, expected):
    if name not in data:
        raise TableError(f"{corner}: axis {name}: missing key")
    values = data[name]
    if values.ndim != 1 or values.dtype.kind not in "fiu":
        raise TableError(f"{corner}: axis {name}: expected a 1-d array of numbers, "
                         f"got {values.dtype} of shape {values.shape}")
    if values.shape != expected.shape:
        raise TableError(f"{corner}: axis {name} is off the grid: {values.size} points, "
                         f"the grid has {expected.size}")
    values = values.astype(float)
    tolerance = grid.TOLERANCE * np.maximum(1.0, np.abs(expected))
    off = np.flatnonzero(~(np.abs(values - expected) <= tolerance))
    if off.size:
        index = off[0]
        raise TableError(f"{corner}: axis {name} is off the grid: point {index} is "
                         f"{values[index]:g} {UNITS[name]}, the grid has {expected[index]:g}")


def _check_array(corner, key, quantity, data, axes, names):
    if key not in data:
        raise TableError(f"{corner}: {key}: missing key")
    values = data[key]
    if values.dtype.kind != "f":
        raise TableError(f"{corner}: {key}: expected floating-point values, got {values.dtype}")
    shape = tuple(axes[name].size for name in names)
    if values.shape != shape:
        raise TableError(f"{corner}: {key}: wrong shape {values.shape}, expected {shape} "
                         f"({', '.join(names)})")

    bad = ~np.isfinite(values) if quantity in FINITE else np.isinf(values)
    if bad.any():
        index = np.unravel_index(int(np.argmax(bad)), shape)
        where = _point(**{name: axes[name][i] for name, i in zip(names, index)})
        raise TableError(f"{corner}: {key}: non-finite value {values[index]} at {where}")
    return values


def _load_corner(folder, corner, axes, devices):
    path = folder / f"{corner}.npz"

    # Meta and axes are checked before any table is decompressed. Every
    # array is copied out, so the file is closed once this returns.
    with _open(corner, path) as archive:
        data = _Members(corner, path, archive)
        meta = _check_meta(corner, data, devices)
        for name, expected in axes.items():
            _check_axis(corner, name, data, expected)

        arrays = {}
        for dev in DEVICES:
            for quantity, names in LAYOUT:
                key = f"{dev}/{quantity}"
                arrays[key] = _check_array(corner, key, quantity, data, axes, names)
    return arrays, meta


def load_tables(folder, spec):
    """Load and check the table of every corner of the specification."""
    corners = _corners(spec)
    axes = _expected_axes(spec)

    # a specification may name other devices of the kit than the default pair
    devices = {dev: getattr(spec, dev, name) for dev, name in DEVICES.items()}

    arrays, meta = {}, {}
    for corner in corners:
        arrays[corner], meta[corner] = _load_corner(Path(folder), corner, axes, devices)
    return TableSet(spec, corners, axes, arrays, meta)


# ==================================================================
# Worst case
# ==================================================================
def worst(corners, function, pick="max"):
    """Greatest or least function(corner) and its corner, the first on a tie."""
    if pick not in PICKS:
        raise TableError(f"pick {pick!r}: expected 'max' or 'min'")
    found = None
    for corner in corners:
        value = _number(corner, "result", function(corner))
        if found is None or (value > found[0] if pick == "max" else value < found[0]):
            found = (value, corner)
    if found is None:
        raise TableError("no corners to pick from")
    return found


# ==================================================================
# Lookup
# ==================================================================
def _contract(block, points, keep=()):
    """Weighted sum of a block over every axis not in keep, kept axes in their order."""
    for axis in reversed(range(len(points))):
        if axis in keep:
            continue
        block = np.tensordot(block, _weights(points[axis]), axes=(axis, 0))
    return block


def _indices(points):
    return [index for index, _ in points]


def _weights(points):
    return np.array([weight for _, weight in points])


class TableSet:
    """Checked device tables of every corner of one specification.

    Every bias is a magnitude, so for the pfet vgs, vds and vsb mean VSG,
    VSD and VBS, and id, gm, vth and vdsat are positive.
    """

    def __init__(self, spec, corners, axes, arrays, meta):
        self.spec    = spec
        self.corners = tuple(corners)
        self.axes    = axes
        self.arrays  = arrays
        self.meta    = meta

    # --------------------------------------------------------------
    # axis points
    # --------------------------------------------------------------
    def _where(self, corner, dev):
        if corner not in self.arrays:
            raise TableError(f"{corner}: not in the table set ({', '.join(self.corners)})")
        if dev not in DEVICES:
            raise TableError(f"{corner}: unknown device {dev!r}, expected nfet or pfet")
        return f"{corner} {dev}"

    def _exact(self, where, name, value):
        """Single point of an axis that is never interpolated."""
        axis = self.axes[name]
        value = _number(where, name, value)
        hits = np.flatnonzero(np.abs(axis - value) <= _tolerance(value))
        if hits.size == 0:
            values = ", ".join(f"{number:g}" for number in axis)
            raise TableError(f"{where}: {name} {value:g} {UNITS[name]} is not a table value "
                             f"({values})")
        return [(int(hits[0]), 1.0)]

    def _bracket(self, where, name, value, log=False):
        """The one or two points of an axis around a value, with their weights."""
        axis = self.axes[name]
        value = _number(where, name, value)
        low, high = axis[0], axis[-1]
        if value < low - _tolerance(low) or value > high + _tolerance(high):
            raise TableError(f"{where}: {name} {value:g} {UNITS[name]} is outside the table "
                             f"({low:g} to {high:g})")

        nearest = int(np.argmin(np.abs(axis - value)))
        if abs(axis[nearest] - value) <= _tolerance(value):
            return [(nearest, 1.0)]
        lower = int(np.searchsorted(axis, value)) - 1
        scale = np.log if log else (lambda x: x)
        fraction = float((scale(value) - scale(axis[lower]))
                         / (scale(axis[lower + 1]) - scale(axis[lower])))
        return [(lower, 1.0 - fraction), (lower + 1, fraction)]

    def _block(self, corner, dev, quantity, points, names):
        """Table values of a stored or derived quantity at the given points.

        An axis whose points are None is taken whole.
        """
        indices = [np.arange(self.axes[name].size) if points[axis] is None
                   else _indices(points[axis])
                   for axis, name in enumerate(names)]
        index = np.ix_(*indices)
        arrays = self.arrays[corner]

        def get(stored):
            return np.asarray(arrays[f"{dev}/{stored}"][index], dtype=float)

        if quantity in DERIVED:
            vgs = self.axes["vgs"][index[names.index("vgs")]]
            with np.errstate(divide="ignore", invalid="ignore"):
                return DERIVED[quantity](get, vgs)
        return get(quantity)

    def _vgs_curve(self, where, corner, dev, quantity, bias, gates=None):
        """A quantity at the vgs points of gates, or along the whole vgs axis."""
        lengths = self._bracket(where, "l", bias["l"], log=True)
        points = [self._exact(where, "temp", bias["temp"]),
                  lengths,
                  self._exact(where, "wf", bias["wf"]),
                  self._bracket(where, "vsb", bias["vsb"]),
                  gates,
                  self._bracket(where, "vds", bias["vds"])]
        block = self._block(corner, dev, quantity, points, BIAS_AXES)
        if quantity not in GEOMETRIC:
            return _contract(block, points, keep=(4,))

        # vds and vsb stay linear and go first, so a drain bias just above
        # the zero-vds plane still gives a positive current to blend in log
        block = _contract(block, points, keep=(1, 4))
        gate_values = self.axes["vgs"] if gates is None else self.axes["vgs"][_indices(gates)]
        labels = [("l", self.axes["l"][_indices(lengths)]), ("vgs", gate_values)]
        return self._log_blend(where, quantity, block, _weights(lengths), labels, bias)

    def _log_blend(self, where, quantity, values, weights, labels, bias):
        """Values blended along their first axis in log(value)."""
        if weights.size == 1:
            return values[0]
        positive = np.all(values > 0.0, axis=0)
        safe = np.where(values > 0.0, values, 1.0)
        blend = np.exp(np.tensordot(weights, np.log(safe), axes=(0, 0)))
        if positive.all():
            return blend

        # The tables hold zero current at vds = 0, or simulator noise of
        # either sign around it, so within the first vds step a current that
        # is not positive is blended linearly. Anywhere else it is a fault.
        if bias["vds"] < self.axes["vds"][1] - grid.TOLERANCE:
            return np.where(positive, blend, np.tensordot(weights, values, axes=(0, 0)))
        index = tuple(np.argwhere(values <= 0.0)[0])
        table = _point(**{name: axis[i] for (name, axis), i in zip(labels, index)})
        raise TableError(f"{where}: {quantity} is {values[index]:.3g} at the table point "
                         f"{table}, so it cannot be interpolated in log({quantity}) at "
                         f"{_point(**bias)}")

    @staticmethod
    def _finite(where, quantity, value, bias):
        value = float(value)
        if not math.isfinite(value):
            raise TableError(f"{where}: no {quantity} at {_point(**bias)}, "
                             f"a table point near it holds no value")
        return value

    def _check_quantity(self, where, quantity, known):
        if quantity not in known:
            raise TableError(f"{where}: unknown quantity {quantity!r} ({', '.join(known)})")

    # --------------------------------------------------------------
    # bias point
    # --------------------------------------------------------------
    def value(self, corner, dev, quantity, temp, l, wf, vgs, vds, vsb=0.0):
        """A stored or derived quantity at one bias point.

        temp and wf must be table values. vgs, vds and vsb are interpolated
        linearly and l linearly in log(l), except id_w, which is interpolated
        in log(id_w) along vgs and log(l) after its vds and vsb blend.
        Derived quantities (gm_id, gain, ft, vov) are formed at the grid
        points and then interpolated, so gm_id follows the same curve that
        at_gm_id searches.
        """
        where = self._where(corner, dev)
        self._check_quantity(where, quantity, BIAS_QUANTITIES + tuple(DERIVED))
        bias = dict(temp=temp, l=l, wf=wf, vgs=vgs, vds=vds, vsb=vsb)
        gates = self._bracket(where, "vgs", vgs)
        curve = self._vgs_curve(where, corner, dev, quantity, bias, gates)
        if quantity in GEOMETRIC:
            labels = [("vgs", self.axes["vgs"][_indices(gates)])]
            result = self._log_blend(where, quantity, curve, _weights(gates), labels, bias)
        else:
            result = np.dot(_weights(gates), curve)
        return self._finite(where, quantity, result, bias)

    def at_current_density(self, corner, dev, quantity, temp, l, wf, id_w, vds, vsb=0.0):
        """A quantity at the vgs where the drain current reaches id_w (A/um)."""
        where = self._where(corner, dev)
        self._check_quantity(where, quantity, BIAS_QUANTITIES + tuple(DERIVED))
        target = _number(where, "id_w", id_w)
        if target <= 0.0:
            raise TableError(f"{where}: id_w: expected a positive current density, got {target:g}")
        bias = dict(temp=temp, l=l, wf=wf, vds=vds, vsb=vsb)
        current = self._vgs_curve(where, corner, dev, "id_w", bias)
        vgs = self._rising_crossing(where, current, target, bias)
        return self.value(corner, dev, quantity, temp, l, wf, vgs, vds, vsb)

    def _rising_crossing(self, where, current, target, bias):
        # Current moves by decades along vgs, so the step between two points
        # is interpolated in log(id).
        axis = self.axes["vgs"]
        above = current >= target
        changes = np.flatnonzero(above[1:] != above[:-1])
        if not above.any():
            raise TableError(f"{where}: id_w {target:g} A/um is not reached at {_point(**bias)}, "
                             f"the table ends at {current[-1]:.4g} A/um")
        if above.all():
            if current[0] == target:
                return float(axis[0])
            raise TableError(f"{where}: id_w {target:g} A/um is below the table at "
                             f"{_point(**bias)}, which starts at {current[0]:.4g} A/um")
        if above[0] or changes.size != 1:
            raise TableError(f"{where}: id_w does not rise monotonically with vgs at "
                             f"{_point(**bias)}, so {target:g} A/um has no single bias")

        lower = int(changes[0])
        low, high = current[lower], current[lower + 1]
        if low <= 0.0:
            raise TableError(f"{where}: id_w is not positive at vgs {axis[lower]:g} V, "
                             f"{_point(**bias)}")
        fraction = math.log(target / low) / math.log(high / low)
        return float(axis[lower] + fraction * (axis[lower + 1] - axis[lower]))

    def at_gm_id(self, corner, dev, quantity, temp, l, wf, gm_id, vds, vsb=0.0):
        """A quantity at the vgs above the gm/ID peak where gm/ID equals gm_id (1/V)."""
        where = self._where(corner, dev)
        self._check_quantity(where, quantity, BIAS_QUANTITIES + tuple(DERIVED))
        target = _number(where, "gm_id", gm_id)
        bias = dict(temp=temp, l=l, wf=wf, vds=vds, vsb=vsb)
        ratio = self._vgs_curve(where, corner, dev, "gm_id", bias)
        if not np.all(np.isfinite(ratio)):
            raise TableError(f"{where}: gm/ID is undefined somewhere along vgs at "
                             f"{_point(**bias)} (zero id_w)")

        axis = self.axes["vgs"]
        peak = int(np.argmax(ratio))
        if target > ratio[peak]:
            raise TableError(f"{where}: gm/ID {target:g} 1/V is not reached at {_point(**bias)}, "
                             f"the peak is {ratio[peak]:.4g} 1/V at vgs {axis[peak]:g} V")
        branch = ratio[peak:]
        below = branch <= target
        changes = np.flatnonzero(below[1:] != below[:-1])
        if not below.any():
            raise TableError(f"{where}: gm/ID {target:g} 1/V is below the table at "
                             f"{_point(**bias)}, which ends at {branch[-1]:.4g} 1/V")
        if below[0]:
            vgs = float(axis[peak])
        elif changes.size != 1:
            raise TableError(f"{where}: gm/ID does not fall monotonically above its peak at "
                             f"{_point(**bias)}, so {target:g} 1/V has no single bias")
        else:
            lower = peak + int(changes[0])
            fraction = (ratio[lower] - target) / (ratio[lower] - ratio[lower + 1])
            vgs = float(axis[lower] + fraction * (axis[lower + 1] - axis[lower]))
        return self.value(corner, dev, quantity, temp, l, wf, vgs, vds, vsb)

    # --------------------------------------------------------------
    # noise
    # --------------------------------------------------------------
    def noise_density(self, corner, dev, temp, l, wf, vgs, vds, freq):
        """Drain-current noise density in A^2/Hz per um of width, at vsb = 0."""
        where = self._where(corner, dev)
        points = [self._exact(where, "temp", temp),
                  self._bracket(where, "l", l, log=True),
                  self._exact(where, "wf", wf),
                  self._bracket(where, "noise_vds", vds),
                  self._bracket(where, "noise_vgs", vgs),
                  self._exact(where, "freq", freq)]
        block = self._block(corner, dev, "sid_w", points, NOISE_AXES)
        bias = dict(temp=temp, l=l, wf=wf, vgs=vgs, vds=vds, freq=freq)
        return self._finite(where, "sid_w", _contract(block, points), bias)

    # --------------------------------------------------------------
    # switch
    # --------------------------------------------------------------
    def _switch(self, corner, dev, quantity, temp, vdd, wf, node):
        where = self._where(corner, dev)
        points = [self._exact(where, "temp", temp),
                  self._exact(where, "tg_vdd", vdd),
                  self._exact(where, "wf", wf),
                  self._bracket(where, "tg_node", node)]
        block = self._block(corner, dev, quantity, points, SWITCH_AXES)
        bias = dict(temp=temp, vdd=vdd, wf=wf, node=node)
        return self._finite(where, quantity, _contract(block, points), bias)

    def switch_conductance(self, corner, dev, temp, vdd, wf, node):
        """On-conductance of a switch half in S/um, gate fully on at supply vdd."""
        return self._switch(corner, dev, "switch_g_w", temp, vdd, wf, node)

    def switch_junction_cap(self, corner, dev, temp, vdd, wf, node):
        """Drain plus source junction capacitance of a switch half in F/um."""
        return self._switch(corner, dev, "switch_cj_w", temp, vdd, wf, node)

    def switch_junction_current(self, corner, dev, temp, vdd, wf, node):
        """Junction current of a switch half in A/um, positive when forward."""
        return self._switch(corner, dev, "switch_ij_w", temp, vdd, wf, node)

    # --------------------------------------------------------------
    # worst case
    # --------------------------------------------------------------
    def worst(self, function, pick="max"):
        """Greatest or least function(corner) over the corners in specification order."""
        return worst(self.corners, function, pick)
