# ------------------------------------------------------------------
# switches.py  transmission-gate resistance, junctions and window floor
# ------------------------------------------------------------------
from dataclasses import dataclass

from icefloe import integrator
from icefloe.sizing.method import LEAK_SHARE, SWITCH_WF, SizingError, WINDOW_BOTTOM
from icefloe.sizing.corners import integration_time

# ==================================================================
# Switches
# ==================================================================
@dataclass(frozen=True)
class Switch:
    fingers: int

    @property
    def wn(self):
        return SWITCH_WF["nfet"] * self.fingers

    @property
    def wp(self):
        return SWITCH_WF["pfet"] * self.fingers


def switch_resistance(tables, corner, switch, node):
    conductance = 0.0
    for dev, width in (("nfet", switch.wn), ("pfet", switch.wp)):
        conductance += width * tables.switch_conductance(corner.process, dev, corner.temp,
                                                         corner.vdd, SWITCH_WF[dev], node)
    return 1.0 / conductance


def switch_junction(tables, corner, switch, node):
    """Junction capacitance a transmission gate puts on one of its terminals."""
    total = 0.0
    for dev, width in (("nfet", switch.wn), ("pfet", switch.wp)):
        total += width * tables.switch_junction_cap(corner.process, dev, corner.temp, corner.vdd,
                                                    SWITCH_WF[dev], node)
    return 0.5 * total


def window_floor(tables, spec, switch, cs):
    """Lowest switched-node voltage at which the nfet junction's forward current
    moves less than LEAK_SHARE of the largest step's charge in one phase, at the
    hottest temperature and every process."""
    allowed = LEAK_SHARE * cs * spec.largest_step / integration_time(spec)

    def current(node):
        return max(switch.wn * tables.switch_junction_current(
            process, "nfet", spec.temp_max, spec.supply_min, SWITCH_WF["nfet"], node)
            for process in spec.corners)

    if current(WINDOW_BOTTOM) <= allowed:
        return WINDOW_BOTTOM
    low, high = WINDOW_BOTTOM, 0.0
    if current(high) > allowed:
        raise SizingError(f"window floor: the switch junction leaks {current(high):.3g} A at 0 V, "
                          f"more than {allowed:.3g} A")
    return integrator.boundary(low, high, lambda node: current(node) > allowed, steps=40)
