# ------------------------------------------------------------------
# cells.py  leaf-cell parameter sets and their checks
# ------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

KIT = "sky130"
GRID_UM = 0.005

# kit limits per device
DEVICE_LIMITS = {
    "sky130_fd_pr__nfet_01v8":     {"min_w": 0.42, "min_l": 0.15},
    "sky130_fd_pr__pfet_01v8":     {"min_w": 0.42, "min_l": 0.15},
    "sky130_fd_pr__cap_mim_m3_1":  {"min_w": 1.0,  "min_l": 1.0, "max_w": 30.0, "max_l": 30.0},
}

# key, kind, device it sizes
CELL_KEYS = {
    "tgate": {
        "wn":      ("length", "sky130_fd_pr__nfet_01v8"),
        "ln":      ("length", "sky130_fd_pr__nfet_01v8"),
        "wp":      ("length", "sky130_fd_pr__pfet_01v8"),
        "lp":      ("length", "sky130_fd_pr__pfet_01v8"),
        "fingers": ("count",  None),
        "dummies": ("count0", None),
    },
    "mim_unit": {
        "w": ("length", "sky130_fd_pr__cap_mim_m3_1"),
        "l": ("length", "sky130_fd_pr__cap_mim_m3_1"),
    },
}


class CellError(ValueError):
    """A parameter set that no cell can be built from."""


def on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _check_number(cell, key, value, kind):
    where = f"{cell}.{key}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise CellError(f"{where}: expected a finite number, got {value!r}")
    if kind == "count":
        if not isinstance(value, int) or value < 1:
            raise CellError(f"{where}: expected a whole number of at least 1, got {value!r}")
    elif kind == "count0":
        if not isinstance(value, int) or value < 0:
            raise CellError(f"{where}: expected a whole number of at least 0, got {value!r}")
    elif value <= 0:
        raise CellError(f"{where}: expected a positive length in um, got {value!r}")
    elif not on_grid(value):
        raise CellError(f"{where}: {value} um is off the {GRID_UM} um manufacturing grid")


def check_cell(cell, params, kit):
    """Return the checked parameters of one cell, or raise CellError."""
    if kit != KIT:
        raise CellError(f"kit {kit!r} is not supported: only {KIT!r} is")
    if cell not in CELL_KEYS:
        raise CellError(f"unknown cell {cell!r}: known cells are {', '.join(sorted(CELL_KEYS))}")
    if not isinstance(params, dict):
        raise CellError(f"{cell}: expected a table of parameters")

    keys = CELL_KEYS[cell]
    for key in params:
        if key not in keys:
            raise CellError(f"{cell}.{key}: unknown parameter")
    for key, (kind, _) in keys.items():
        if key not in params:
            raise CellError(f"{cell}.{key}: missing parameter")
        _check_number(cell, key, params[key], kind)

    # the finger row takes one end dummy a side at most
    if params.get("dummies", 0) > 1:
        raise CellError(f"{cell}.dummies: {params['dummies']} a side, the finger row takes 0 or 1")

    # per-device limits
    checked = dict(params)
    fingers = checked.get("fingers", 1)
    for key, (kind, device) in keys.items():
        if device is None:
            continue
        limits = DEVICE_LIMITS[device]
        value = checked[key]
        if key.startswith("w"):
            finger = value / fingers if cell == "tgate" else value
            if finger < limits["min_w"] - 1e-9:
                raise CellError(f"{cell}.{key}: {finger:g} um a finger is below the "
                                f"{limits['min_w']} um minimum of {device}")
            if cell == "tgate" and not on_grid(finger):
                raise CellError(f"{cell}.{key}: {finger:g} um a finger is off the grid")
            if "max_w" in limits and value > limits["max_w"]:
                raise CellError(f"{cell}.{key}: {value} um is above the {limits['max_w']} um "
                                f"maximum of {device}")
        else:
            if value < limits["min_l"] - 1e-9:
                raise CellError(f"{cell}.{key}: {value} um is below the {limits['min_l']} um "
                                f"minimum of {device}")
            if "max_l" in limits and value > limits["max_l"]:
                raise CellError(f"{cell}.{key}: {value} um is above the {limits['max_l']} um "
                                f"maximum of {device}")
    return checked


def end_dummy_nets(fingers):
    """Nets of the left and right end dummies of a finger row.

    Fingers alternate a, b, a from the left, and each end dummy is shorted
    to the column beside it, so the right one is on b for an odd count.
    """
    return "a", "a" if fingers % 2 == 0 else "b"


def read_text(path):
    """Text of an input file, or CellError naming it."""
    try:
        return Path(path).read_text()
    except OSError as err:
        raise CellError(f"{path}: cannot read ({err.strerror})") from err


def read_toml(path):
    """Tables of a TOML input file, or CellError naming it."""
    text = read_text(path)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise CellError(f"{path}: not valid TOML ({err})") from err


def load_cells(path):
    """Read a cell parameter file and check every cell in it."""
    path = Path(path)
    data = read_toml(path)

    kit = data.get("kit")
    if kit is None:
        raise CellError(f"{path}: kit: missing key")
    cells = {}
    for name, params in data.items():
        if name == "kit":
            continue
        cells[name] = check_cell(name, params, kit)
    for name in CELL_KEYS:
        if name not in cells:
            raise CellError(f"{path}: {name}: missing cell")
    return kit, cells


# ==================================================================
# Plate fractions of the drawn array
# ==================================================================
def _run_of(path, data):
    """The run that made a generated record, or CellError."""
    run = data.get("run")
    if not isinstance(run, str) or not run:
        raise CellError(f"{path}: run: expected the run that made the record")
    return run


def load_plates(path):
    """Bottom and top plate fractions and the run that measured them."""
    path = Path(path)
    data = read_toml(path)
    run = _run_of(path, data)
    found = {}
    for plate in ("bottom", "top"):
        entry = data.get(plate)
        if not isinstance(entry, dict) or "fraction" not in entry:
            raise CellError(f"{path}: {plate}: expected a table with a fraction")
        value = entry["fraction"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0.0 < value < 0.5:
            raise CellError(f"{path}: {plate}.fraction: {value!r} is not a fraction between 0 and 0.5")
        found[plate] = float(value)
    return found["bottom"], found["top"], f"{run} ({path.name})"


# ==================================================================
# Top-plate wiring of the drawn SC-CMFB
# ==================================================================
REFRESH_KEYS = {"top": "wiring_ff", "between": "wiring_ff", "clock": "imbalance_ff",
                "junction": "share"}


def load_refresh(path):
    """Top, between-plate and clock wiring of Cr in farads, the top plate's share of
    its switches' diffusion, and the run that measured them."""
    path = Path(path)
    data = read_toml(path)
    run = _run_of(path, data)
    found = {}
    for name, key in REFRESH_KEYS.items():
        entry = data.get(name)
        if not isinstance(entry, dict) or key not in entry:
            raise CellError(f"{path}: {name}: expected a table with {key}")
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise CellError(f"{path}: {name}.{key}: {value!r} is not a number")
        if name == "junction":
            if not 0.0 < value < 1.0:
                raise CellError(f"{path}: {name}.{key}: {value!r} is not a share between 0 and 1")
            found[name] = float(value)
            continue
        if name != "clock" and not 0.0 <= value < 1000.0:
            raise CellError(f"{path}: {name}.{key}: {value!r} fF is not between 0 and 1000 fF")
        found[name] = float(value) * 1e-15
    return (found["top"], found["between"], found["clock"], found["junction"],
            f"{path.name}, {run}")
