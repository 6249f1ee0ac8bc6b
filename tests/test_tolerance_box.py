# ------------------------------------------------------------------
# test_tolerance_box.py  the box against the corner tables
# ------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from icefloe import grid
from icefloe.box import encloses, threshold_spread
from icefloe.spec import load_spec
from icefloe.tables import TableError, load_tables

ROOT = Path(__file__).parents[1]
SPEC = ROOT / "specs" / "cp_integrator.toml"
TABLES = ROOT / "build" / "tables"


# ==================================================================
# Spread on small stand-in tables
# ==================================================================
def stand_in(shifts, reference=0.5):
    """Tables whose vth is reference * (1 + shift) per corner, temperature, width."""
    axes = {"l": np.array([1.0]), "vgs": np.array([0.9]), "vds": np.array([0.9]),
            "temp": np.array([-40.0, 27.0, 125.0]), "wf": np.array([1.0, 2.0])}
    arrays = {}
    for corner, shift in shifts.items():
        vth = reference * (1.0 + np.asarray(shift, dtype=float))
        arrays[corner] = {"nfet/vth": vth.reshape(3, 1, 2, 1, 1, 1)}
    spec = SimpleNamespace(temp_nominal=27.0)
    return SimpleNamespace(axes=axes, arrays=arrays, spec=spec, corners=tuple(shifts))


def flat(value):
    return np.full((3, 2), value)


def test_spread_picks_both_ends_in_either_order():
    ss = flat(0.0)
    ss[2, 1] = 0.2
    ff = flat(0.0)
    ff[0, 0] = -0.1
    for order in (("tt", "ss", "ff"), ("tt", "ff", "ss")):
        shifts = {"tt": flat(0.0), "ss": ss, "ff": ff}
        spread = threshold_spread(stand_in({name: shifts[name] for name in order}), "nfet", 1.0)
        assert spread.high == pytest.approx(0.2) and spread.highest == ("ss", 125.0, 2.0)
        assert spread.low == pytest.approx(-0.1) and spread.lowest == ("ff", -40.0, 1.0)


@pytest.mark.parametrize("shift, inside", [(0.2999, True), (0.3001, False),
                                           (-0.2999, True), (-0.3001, False)])
def test_box_edges(shift, inside):
    shifted = flat(0.0)
    shifted[1, 0] = shift
    spread = threshold_spread(stand_in({"tt": flat(0.0), "ss": shifted}), "nfet", 1.0)
    assert encloses(spread, 0.30) is inside


def test_spread_refuses_bad_tables():
    with pytest.raises(TableError, match="no typical table"):
        threshold_spread(stand_in({"ss": flat(0.0)}), "nfet", 1.0)
    broken = flat(0.0)
    broken[0, 1] = np.nan
    with pytest.raises(TableError, match="ss: nfet threshold not finite"):
        threshold_spread(stand_in({"tt": flat(0.0), "ss": broken}), "nfet", 1.0)
    with pytest.raises(TableError, match="reference threshold not positive"):
        threshold_spread(stand_in({"tt": flat(-1.0)}), "nfet", 1.0)
    with pytest.raises(TableError, match="l = 2.0 is not on the table grid"):
        threshold_spread(stand_in({"tt": flat(0.0)}), "nfet", 2.0)


# ==================================================================
# The specification's box on the built tables
# ==================================================================
# Listed misses: lengths whose spread the box does not enclose on the
# committed specification, with the spread seen on the tables.
MISSES = {
    ("pfet", 0.15): "pfet_01v8 at L = 0.15 um spreads from -54 % (fs, 125 C) to +43 % "
                    "(sf, -40 C), past the +/-30 % box",
}

CASES = [(dev, length) for dev in ("nfet", "pfet") for length in grid.L_UM]


@pytest.fixture(scope="module")
def tables():
    return load_tables(TABLES, load_spec(SPEC))


@pytest.mark.parametrize("dev, length", [
    pytest.param(dev, length, marks=pytest.mark.xfail(reason=MISSES[(dev, length)], strict=True))
    if (dev, length) in MISSES else (dev, length)
    for dev, length in CASES], ids=[f"{dev}-L{length:g}" for dev, length in CASES])
def test_box_encloses_the_threshold_spread(tables, dev, length):
    spread = threshold_spread(tables, dev, length)
    tolerance = tables.spec.tol_threshold
    assert encloses(spread, tolerance), (
        f"{dev} L = {length} um: {spread.low:+.3f} at {spread.lowest}, "
        f"{spread.high:+.3f} at {spread.highest}, box +/-{tolerance}")
