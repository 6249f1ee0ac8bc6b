# ------------------------------------------------------------------
# test_corner_reduction.py  current over corners, taken by maximum
# ------------------------------------------------------------------
import math

import pytest

from icefloe.sizing import SizingError, reduce_corners

CORNERS = {"tt": 11.0e-6, "ss_1v62_125c": 14.5e-6, "ff_1v98_m40c": 8.2e-6,
           "sf_1v62_m40c": 9.1e-6, "fs_1v98_125c": 13.9e-6}


@pytest.mark.parametrize("order", ["given", "reversed", "rotated"])
def test_corner_reduction_covers_every_corner(order):
    names = list(CORNERS)
    if order == "reversed":
        names.reverse()
    elif order == "rotated":
        names = names[2:] + names[:2]
    currents = {name: CORNERS[name] for name in names}

    corner, current = reduce_corners(currents)

    for name, need in currents.items():
        assert current >= need, f"corner reduction: {current} below the need of {name}"
    assert corner == "ss_1v62_125c"


@pytest.mark.parametrize("currents", [{"a": 1e-6, "b": 2e-6}, {"b": 2e-6, "a": 1e-6}])
def test_corner_reduction_two_corners_both_orders(currents):
    assert reduce_corners(currents) == ("b", 2e-6)


def test_corner_reduction_just_above():
    corner, current = reduce_corners({"a": 10e-6, "b": 10e-6 * (1 + 1e-9)})
    assert corner == "b"


@pytest.mark.parametrize("currents", [{}, {"tt": 0.0}, {"tt": -1e-6}, {"tt": math.nan},
                                      {"tt": math.inf}, {"tt": "10 uA"}, {"tt": True},
                                      {"tt": 1e-6, "ss": None}])
def test_corner_reduction_refuses(currents):
    with pytest.raises(SizingError, match="corner reduction"):
        reduce_corners(currents)
