# ------------------------------------------------------------------
# reduction.py  corner reduction of the required current
# ------------------------------------------------------------------
import math

from icefloe.sizing.method import SizingError

# ==================================================================
# Corner reduction
# ==================================================================
def reduce_corners(currents):
    """The current every corner can live with: the greatest requirement."""
    if not currents:
        raise SizingError("corner reduction: no corner requirements")
    for corner, value in currents.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) \
                or not math.isfinite(value) or value <= 0.0:
            raise SizingError(f"corner reduction: {corner}: {value!r} is not a positive current")
    corner = max(currents, key=lambda name: currents[name])
    return corner, currents[corner]
