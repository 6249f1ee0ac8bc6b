# ------------------------------------------------------------------
# spec.py  specification file of the CP integrator and its checks
# ------------------------------------------------------------------
import functools
import math
import re
import tomllib
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from icefloe.spice import pdk_root

KIT = "sky130"
MODEL_FOLDER = "sky130A/libs.tech/combined/continuous"
PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")

# device tables
SUPPLY_BOTTOM = 1.2
SUPPLY_TOP    = 1.98
TEMP_BOTTOM   = -40.0
TEMP_TOP      = 125.0

# fs against 2 x OSR x bandwidth
RATE_TOLERANCE = 1.0e-3


class SpecError(ValueError):
    """A specification file that the integrator cannot be sized from."""


@dataclass(frozen=True)
class Spec:
    kit:              str
    nfet:             str
    pfet:             str
    mim:              str
    sampling_rate:    float
    signal_bandwidth: float
    osr:              int
    coefficient:      float
    largest_step:     float
    input_cm_min:     float
    input_cm_max:     float
    reference:        float
    output_swing:     float
    settling_error:   float
    load_capacitance: float
    load_connected:   str
    load_reset:       str
    noise_target:     float
    noise_band_low:   float
    noise_band_high:  float
    supply_min:       float
    supply_nominal:   float
    supply_max:       float
    temp_min:         float
    temp_nominal:     float
    temp_max:         float
    tol_threshold:    float
    tol_overdrive:    float
    corners:          tuple
    path:             str


# ==================================================================
# File layout
# ==================================================================
# table: key: (kind, field of Spec)
LAYOUT = {
    "devices": {
        "nfet": ("device", "nfet"),
        "pfet": ("device", "pfet"),
        "mim":  ("device", "mim"),
    },
    "timing": {
        "sampling_rate":    ("frequency", "sampling_rate"),
        "signal_bandwidth": ("frequency", "signal_bandwidth"),
        "osr":              ("integer",   "osr"),
    },
    "integrator": {
        "coefficient":    ("number",  "coefficient"),
        "largest_step":   ("voltage", "largest_step"),
        "input_cm_min":   ("voltage", "input_cm_min"),
        "input_cm_max":   ("voltage", "input_cm_max"),
        "reference":      ("voltage", "reference"),
        "output_swing":   ("voltage", "output_swing"),
        "settling_error": ("percentage", "settling_error"),
    },
    "load": {
        "capacitance": ("capacitance", "load_capacitance"),
        "connected":   ("word",        "load_connected"),
        "reset":       ("word",        "load_reset"),
    },
    "noise": {
        "target":    ("voltage",   "noise_target"),
        "band_low":  ("frequency", "noise_band_low"),
        "band_high": ("frequency", "noise_band_high"),
    },
    "supply": {
        "min":     ("voltage", "supply_min"),
        "nominal": ("voltage", "supply_nominal"),
        "max":     ("voltage", "supply_max"),
    },
    "temperature": {
        "min":     ("temperature", "temp_min"),
        "nominal": ("temperature", "temp_nominal"),
        "max":     ("temperature", "temp_max"),
    },
    "tolerance": {
        "threshold": ("number", "tol_threshold"),
        "overdrive": ("number", "tol_overdrive"),
    },
    "corners": {
        "process": ("names", "corners"),
    },
}

KEY_OF = {field: f"{table}.{key}"
          for table, keys in LAYOUT.items() for key, (_, field) in keys.items()}


# ==================================================================
# Units
# ==================================================================
PREFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "\u00b5": -6, "\u03bc": -6,
            "m": -3, "": 0, "k": 3, "M": 6, "G": 9}

# dimension: base unit, prefixes accepted, prefixes shown, example
DIMENSIONS = {
    "frequency":   ("Hz", "kMG",               ("", "k", "M", "G"),  "2.56 MHz"),
    "voltage":     ("V",  "num\u00b5\u03bc",   ("n", "u", "m", ""),  "0.2 V"),
    "capacitance": ("F",  "fpnu\u00b5\u03bc",  ("f", "p", "n", "u"), "0.4 pF"),
    "temperature": ("C",  "",                  ("",),                "27 C"),
    "percentage":  ("%",  "",                  ("",),                "0.05 %"),
}

QUANTITY = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(.*?)\s*")


def _unit_table():
    table = {"\u00b0C": ("temperature", 0, True)}
    for dimension, (base, accepted, _, _) in DIMENSIONS.items():
        scale = -2 if base == "%" else 0
        for prefix, exponent in PREFIXES.items():
            table[prefix + base] = (dimension, exponent + scale, prefix == "" or prefix in accepted)
    return table


UNITS = _unit_table()


def quantity(key, value, dimension):
    """SI value of a "NUMBER UNIT" string, or SpecError."""
    base, _, _, example = DIMENSIONS[dimension]
    if not isinstance(value, str):
        raise SpecError(f"{key}: expected a {dimension} such as {example!r}, got {value!r}")
    match = QUANTITY.fullmatch(value)
    if match is None:
        raise SpecError(f"{key}: expected a number and a unit such as {example!r}, got {value!r}")
    number, unit = match.groups()
    if unit == "":
        raise SpecError(f"{key}: {value!r} has no unit, expected a {dimension} such as {example!r}")
    if unit not in UNITS:
        raise SpecError(f"{key}: {unit!r} is not a unit, expected a {dimension} "
                        f"such as {example!r}")
    found, exponent, accepted = UNITS[unit]
    if found != dimension:
        raise SpecError(f"{key}: the unit {unit!r} is not a {dimension} ({base})")
    if not accepted:
        units = ", ".join(prefix + base for prefix in DIMENSIONS[dimension][2])
        raise SpecError(f"{key}: {unit!r} is not accepted for a {dimension}, use one of {units}")

    # Decimal scaling keeps "400 mV" and "0.4 V" the same double, so values
    # set exactly at an inclusive limit compare equal to it.
    result = float(Decimal(number).scaleb(exponent))
    if not math.isfinite(result):
        raise SpecError(f"{key}: {value!r} is out of range")
    return result


def show(value, dimension):
    """A value in its own unit, for messages."""
    if dimension in ("number", "integer"):
        return f"{value:g}"
    base, _, shown, _ = DIMENSIONS[dimension]
    if dimension == "percentage":
        return f"{value * 100:.6g} %"
    if value == 0 or len(shown) == 1:
        return f"{value:.6g} {base}"
    prefix = shown[0]
    for candidate in shown:
        if abs(value) >= 10.0 ** PREFIXES[candidate]:
            prefix = candidate
    return f"{value / 10.0 ** PREFIXES[prefix]:.6g} {prefix}{base}"


# ==================================================================
# Values
# ==================================================================
def _value(key, value, kind):
    if kind in DIMENSIONS:
        return quantity(key, value, kind)
    if kind in ("device", "word"):
        if not isinstance(value, str):
            raise SpecError(f"{key}: expected a string, got {value!r}")
        return value
    if kind == "integer":
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{key}: expected a whole number, got {value!r}")
        return value
    if kind == "number":
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SpecError(f"{key}: expected a number, got {value!r}")
        if not math.isfinite(value):
            raise SpecError(f"{key}: expected a finite number, got {value!r}")
        return float(value)
    if kind == "names":
        if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
            raise SpecError(f"{key}: expected a list of names, got {value!r}")
        return tuple(value)
    raise AssertionError(kind)


def _read(path):
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as err:
        raise SpecError(f"{path}: cannot read ({err.strerror})") from err
    except UnicodeDecodeError as err:
        raise SpecError(f"{path}: not valid TOML ({err})") from err
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise SpecError(f"{path}: not valid TOML ({err})") from err


def _check_layout(data):
    for name, value in data.items():
        if name != "kit" and name not in LAYOUT:
            raise SpecError(f"{name}: unknown {'table' if isinstance(value, dict) else 'key'}")
    if "kit" not in data:
        raise SpecError("kit: missing key")
    for table, keys in LAYOUT.items():
        if table not in data:
            raise SpecError(f"{table}: missing table")
        if not isinstance(data[table], dict):
            raise SpecError(f"{table}: expected a table, got {data[table]!r}")
        for key in data[table]:
            if key not in keys:
                raise SpecError(f"{table}.{key}: unknown key")
        for key in keys:
            if key not in data[table]:
                raise SpecError(f"{table}.{key}: missing key")


# ==================================================================
# Ranges
# ==================================================================
def _kind(field):
    table, key = KEY_OF[field].split(".")
    return LAYOUT[table][key][0]


def _at_least(values, field, low, text=None, strict=False):
    value, kind = values[field], _kind(field)
    if value > low or (value == low and not strict):
        return
    text = text or show(low, kind)
    verb = "must be above" if strict else "is below"
    raise SpecError(f"{KEY_OF[field]}: {show(value, kind)} {verb} {text}")


def _at_most(values, field, high, text=None, strict=False):
    value, kind = values[field], _kind(field)
    if value < high or (value == high and not strict):
        return
    text = text or show(high, kind)
    verb = "must be below" if strict else "is above"
    raise SpecError(f"{KEY_OF[field]}: {show(value, kind)} {verb} {text}")


def _other(values, field, factor=1, label=None):
    """Limit set by another key: its value times factor, and its text."""
    limit = values[field] * factor
    name = label or KEY_OF[field]
    return limit, f"{name} ({show(limit, _kind(field))})"


def _check_ranges(values):
    # timing
    _at_least(values, "sampling_rate", 0.0, strict=True)
    _at_least(values, "signal_bandwidth", 0.0, strict=True)
    _at_least(values, "osr", 2)
    nyquist = 2 * values["osr"] * values["signal_bandwidth"]
    error = abs(values["sampling_rate"] - nyquist) / nyquist
    if error > RATE_TOLERANCE:
        raise SpecError(f"timing.sampling_rate: {show(values['sampling_rate'], 'frequency')} "
                        f"differs from 2 x timing.osr x timing.signal_bandwidth = "
                        f"{show(nyquist, 'frequency')} by {error * 100:.3g} %, more than "
                        f"{RATE_TOLERANCE * 100:g} %")

    # supply and temperature, three distinct table points each
    _at_least(values, "supply_min", SUPPLY_BOTTOM, text=f"{show(SUPPLY_BOTTOM, 'voltage')}, "
              "the bottom of the device tables")
    _at_least(values, "supply_nominal", *_other(values, "supply_min"), strict=True)
    _at_least(values, "supply_max", *_other(values, "supply_nominal"), strict=True)
    _at_most(values, "supply_max", SUPPLY_TOP, text=f"{show(SUPPLY_TOP, 'voltage')}, "
             "the top of the device tables")
    _at_least(values, "temp_min", TEMP_BOTTOM, text=f"{show(TEMP_BOTTOM, 'temperature')}, "
              "the bottom of the device tables")
    _at_least(values, "temp_nominal", *_other(values, "temp_min"), strict=True)
    _at_least(values, "temp_max", *_other(values, "temp_nominal"), strict=True)
    _at_most(values, "temp_max", TEMP_TOP, text=f"{show(TEMP_TOP, 'temperature')}, "
             "the top of the device tables")

    # integrator
    _at_least(values, "coefficient", 0.0, strict=True)
    _at_most(values, "coefficient", 1.0)
    _at_least(values, "reference", 0.0, strict=True)
    _at_most(values, "reference", *_other(values, "supply_min", 0.5, "supply.min / 2"))
    _at_least(values, "largest_step", 0.0, strict=True)
    _at_most(values, "largest_step", *_other(values, "reference", 2, "2 x integrator.reference"))
    _at_least(values, "input_cm_min", 0.0)
    _at_least(values, "input_cm_max", *_other(values, "input_cm_min"))
    _at_most(values, "input_cm_max", *_other(values, "supply_min"))
    _at_least(values, "output_swing", 0.0, strict=True)
    _at_most(values, "output_swing", *_other(values, "supply_min"), strict=True)
    _at_least(values, "settling_error", 0.0, strict=True)
    _at_most(values, "settling_error", 0.01)

    # load
    _at_least(values, "load_capacitance", 0.0)
    if values["load_connected"] != "integration":
        raise SpecError(f"load.connected: {values['load_connected']!r} is not accepted, the "
                        "load is taken as connected during 'integration', the worse case")
    if values["load_reset"] == "reference":
        raise SpecError("load.reset: 'reference' is refused because a load reset to a "
                        "reference level dumps common-mode charge that no buildable next "
                        "stage would")
    if values["load_reset"] != "differential":
        raise SpecError(f"load.reset: {values['load_reset']!r} is not accepted, only "
                        "'differential' is")

    # noise
    _at_least(values, "noise_target", 0.0, strict=True)
    _at_least(values, "noise_band_low", 0.0, strict=True)
    _at_most(values, "noise_band_low", *_other(values, "noise_band_high"), strict=True)
    _at_most(values, "noise_band_high", *_other(values, "signal_bandwidth"))

    # tolerance box
    for field in ("tol_threshold", "tol_overdrive"):
        _at_least(values, field, 0.0)
        _at_most(values, field, 1.0, strict=True)

    # corners
    corners = values["corners"]
    if not corners:
        raise SpecError("corners.process: no corner given, the list must hold at least 'tt'")
    for index, name in enumerate(corners):
        if name not in PROCESS_CORNERS:
            raise SpecError(f"corners.process: unknown corner {name!r}, the kit's corners "
                            f"are {', '.join(PROCESS_CORNERS)}")
        if name in corners[:index]:
            raise SpecError(f"corners.process: corner {name!r} is given twice")
    if "tt" not in corners:
        raise SpecError("corners.process: 'tt' is missing, the tolerance box is taken about it")


# ==================================================================
# Kit devices
# ==================================================================
SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)

# key: what its subckt name must contain, and the name of that kind
DEVICE_KINDS = {
    "nfet": ("nfet",    "an nfet"),
    "pfet": ("pfet",    "a pfet"),
    "mim":  ("cap_mim", "a MIM capacitor"),
}


@functools.cache
def kit_devices(folder):
    """Subcircuit names of the kit's model files, lower case to spelling."""
    folder = Path(folder)
    files = sorted(folder.glob("models_*.spice"))
    if not files:
        raise SpecError(f"kit: no model files models_*.spice in {folder}")
    names = {}
    for file in files:
        try:
            text = file.read_text(errors="replace")
        except OSError as err:
            raise SpecError(f"kit: cannot read {file} ({err.strerror})") from err
        for match in SUBCKT.finditer(text):
            names[match.group(1).lower()] = match.group(1)
    return names


def _check_devices(values):
    devices = kit_devices(str(pdk_root() / MODEL_FOLDER))
    for key, (family, kind) in DEVICE_KINDS.items():
        name = values[key]
        found = devices.get(name.lower())
        if found is None:
            raise SpecError(f"devices.{key}: {name!r} is not a device of the {KIT} kit")
        if family not in found.lower():
            raise SpecError(f"devices.{key}: {name!r} is not {kind}")
        values[key] = found


# ==================================================================
# Loader
# ==================================================================
def load_spec(path):
    """Read a specification file and check it, or raise SpecError."""
    path = Path(path)
    data = _read(path)
    _check_layout(data)
    if not isinstance(data["kit"], str):
        raise SpecError(f"kit: expected a string, got {data['kit']!r}")
    if data["kit"] != KIT:
        raise SpecError(f"kit: {data['kit']!r} is not supported, only {KIT!r} is")

    values = {"kit": KIT}
    for table, keys in LAYOUT.items():
        for key, (kind, field) in keys.items():
            values[field] = _value(f"{table}.{key}", data[table][key], kind)
    _check_ranges(values)
    _check_devices(values)
    return Spec(**values, path=str(path))
