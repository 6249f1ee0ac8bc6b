# ------------------------------------------------------------------
# box.py  threshold spread of the corner tables against the box
# ------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from icefloe.tables import TableError, axis_index

# vth barely moves with VGS; it is read in saturation at no body bias
SPREAD_VGS = 0.9
SPREAD_VDS = 0.9

REFERENCE_CORNER = "tt"


@dataclass(frozen=True)
class Spread:
    dev:    str
    l:      float
    low:    float
    high:   float
    lowest: tuple
    highest: tuple


def threshold_spread(tables, dev, l):
    """Least and greatest vth/vth(tt, nominal temperature) - 1 over every corner,
    temperature and finger width at one length."""
    axes = tables.axes
    if REFERENCE_CORNER not in tables.corners:
        raise TableError("tolerance box: no typical table to take the box about")
    l_index = axis_index(axes["l"], l, "l", "tolerance box")
    g_index = axis_index(axes["vgs"], SPREAD_VGS, "vgs", "tolerance box")
    d_index = axis_index(axes["vds"], SPREAD_VDS, "vds", "tolerance box")
    t_nominal = axis_index(axes["temp"], tables.spec.temp_nominal, "temp", "tolerance box")

    reference = tables.arrays[REFERENCE_CORNER][f"{dev}/vth"][t_nominal, l_index, :, 0,
                                                             g_index, d_index]
    if not np.all(np.isfinite(reference)) or np.any(reference <= 0):
        raise TableError(f"tolerance box: {dev} reference threshold not positive")

    low = high = None
    for corner in tables.corners:
        vth = tables.arrays[corner][f"{dev}/vth"][:, l_index, :, 0, g_index, d_index]
        relative = vth / reference - 1.0
        if not np.all(np.isfinite(relative)):
            raise TableError(f"{corner}: {dev} threshold not finite at L = {l} um")
        for t_index, w_index in np.ndindex(relative.shape):
            value = float(relative[t_index, w_index])
            where = (corner, float(axes["temp"][t_index]), float(axes["wf"][w_index]))
            if low is None or value < low[0]:
                low = (value, where)
            if high is None or value > high[0]:
                high = (value, where)
    return Spread(dev, l, low[0], high[0], low[1], high[1])


def encloses(spread, tolerance):
    """True when -tolerance <= every relative shift <= +tolerance."""
    return -tolerance <= spread.low and spread.high <= tolerance
