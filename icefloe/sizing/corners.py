# ------------------------------------------------------------------
# corners.py  sign-off corners, timing and capacitors
# ------------------------------------------------------------------
from dataclasses import dataclass

from icefloe.sizing.method import (BOLTZMANN, CORNER_NAMES, KELVIN, MIM_DENSITY, MIM_WIDEN,
                                   NON_OVERLAP, SIGNOFF)

# ==================================================================
# Corners, timing and capacitors
# ==================================================================
@dataclass(frozen=True)
class Corner:
    process: str
    name:    str
    vdd:     float
    temp:    float
    cap:     str


def signoff_corners(spec):
    corners = []
    for process in spec.corners:
        supply, temp, cap = SIGNOFF[process]
        corners.append(Corner(process, CORNER_NAMES[process], getattr(spec, f"supply_{supply}"),
                              getattr(spec, f"temp_{temp}"), cap))
    return corners


def integration_time(spec):
    return 0.5 / spec.sampling_rate - 2.0 * NON_OVERLAP


def unit_capacitance(unit, cap="nominal"):
    return MIM_DENSITY[cap] * (unit["w"] + MIM_WIDEN) * (unit["l"] + MIM_WIDEN)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN)
