# ------------------------------------------------------------------
# conventional.py  conventional integrator for the same specification
# ------------------------------------------------------------------
import math
from dataclasses import replace

from icefloe.sizing.method import BIAS_CURRENT, ITERATIONS, PAIR_DENSITY, PAIR_WF, SizingError
from icefloe.sizing.reduction import reduce_corners
from icefloe.sizing.corners import signoff_corners
from icefloe.sizing.devices import whole_multiple, corner_points
from icefloe.sizing.network import required_current
from icefloe.sizing.flow import _networks, overdrive

# ==================================================================
# Conventional integrator for the same specification
# ==================================================================
def size_conventional(tables, spec, unit, state, devices):
    """Tail current of the conventional integrator with the same Cs, switches and OTA roles."""
    units = {"cs": 2 * state.cs_half, "ci": round(2 * state.cs_half / spec.coefficient)}
    tail = state.tail
    corners = signoff_corners(spec)
    for _ in range(ITERATIONS):
        pair = replace(devices["pair"], current=tail / 2.0,
                       fingers=2 * math.ceil(tail / 2.0 / PAIR_DENSITY / PAIR_WF / 2.0))
        scaled = dict(devices, pair=pair)
        currents = {}
        for corner in corners:
            points = corner_points(tables, corner, {"pair": pair, "ncas": devices["ncas"],
                                                    "pcas": devices["pcas"]})
            net = _networks("conv", tables, spec, corner, state, unit, scaled, points, False,
                            units)
            split, _, _, _ = required_current(spec, net, overdrive(pair, points["pair"]))
            currents[corner.name] = split.current
        _, required = reduce_corners(currents)
        required = whole_multiple(required) * BIAS_CURRENT
        if required == tail:
            return tail, currents, units
        tail = required
    raise SizingError(f"conventional sizing does not settle in {ITERATIONS} iterations")
