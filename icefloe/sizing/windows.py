# ------------------------------------------------------------------
# windows.py  switched-node windows and the headroom solve
# ------------------------------------------------------------------
import math
from typing import NamedTuple

from icefloe.sizing.method import (DRIVEN_FLOOR, SOLVE_STEP, SizingError, WINDOW_TOLERANCE,
                                   WINDOW_TOP)

# ==================================================================
# Windows of the switched nodes
# ==================================================================
def common_mode_x(vref_cm, vcmi, vin_cm):
    """OTA input common mode set by charge balance over the cycle (CP)."""
    return vref_cm + 2.0 * (vcmi - vin_cm)


class Window(NamedTuple):
    """One node against its window, with the name of each edge."""
    name: str
    value: float
    low: float
    high: float
    low_edge: str = "floor"
    high_edge: str = "top"


def window_checks(spec, vref_cm, vcmi, floor, x_low, x_high):
    """Every switched node and V_X against its window."""
    checks = []
    top = WINDOW_TOP
    driven = max(floor, DRIVEN_FLOOR)
    ceiling = f"{top:g} V ceiling"
    checks.append(Window("vcmi", vcmi, driven, top, "driven-pin floor", ceiling))
    for sign, label in ((-1, "low"), (+1, "high")):
        checks.append(Window(f"reference pin {label}", vref_cm + sign * spec.reference,
                             driven, top, "driven-pin floor", ceiling))
    for vin_cm in (spec.input_cm_min, spec.input_cm_max):
        tag = f"at input common mode {vin_cm:.3f} V"
        for sign in (-1, +1):
            pin = vin_cm + sign * spec.reference / 2.0
            checks.append(Window(f"input pin {tag}", pin, driven, top, "driven-pin floor",
                                 ceiling))
        vx = common_mode_x(vref_cm, vcmi, vin_cm)
        checks.append(Window(f"V_X switch node {tag}", vx, floor, top, "switched-node floor",
                             ceiling))
        checks.append(Window(f"V_X OTA input range {tag}", vx, x_low, x_high,
                             "OTA input bottom", "V_X top"))
        for sign in (-1, +1):
            pin = vref_cm + sign * spec.reference
            checks.append(Window(f"series node {tag}", 0.5 * (pin + vx), floor, top,
                                 "switched-node floor", ceiling))
    return checks


def window_margin(check):
    value, low, high = check[1:4]
    return min(value - low, high - value)


def inside(check):
    return window_margin(check) >= -WINDOW_TOLERANCE


def window_refusal(check):
    """Why a node lies outside its window past the tolerance, or None."""
    if inside(check):
        return None
    if check.value < check.low:
        edge, limit, past = check.low_edge, check.low, check.low - check.value
    else:
        edge, limit, past = check.high_edge, check.high, check.value - check.high
    return (f"{check.name} at {check.value:.4f} V lies {past * 1e3:.1f} mV past the {edge} "
            f"at {limit:.4f} V")


def refuse_outside(checks):
    for check in checks:
        reason = window_refusal(check)
        if reason:
            raise SizingError(f"window: {reason}")


def solve_headroom(spec, floor, x_low, x_high):
    """V_ref,cm and vcmi with the largest least margin over every window."""
    best = None
    first = math.ceil(floor / SOLVE_STEP - 1e-9)
    last = math.floor(WINDOW_TOP / SOLVE_STEP + 1e-9)
    levels = [round(index * SOLVE_STEP, 6) for index in range(first, last + 1)]
    for vref_cm in levels:
        for vcmi in levels:
            checks = window_checks(spec, vref_cm, vcmi, floor, x_low, x_high)
            worst = min(checks, key=window_margin)
            score = window_margin(worst)
            if best is None or score > best[0] + 1e-12:
                best = (score, vref_cm, vcmi, worst)
    score, vref_cm, vcmi, worst = best
    if score < -WINDOW_TOLERANCE:
        raise SizingError(f"headroom: {window_refusal(worst)}, for every V_ref,cm and vcmi")
    return vref_cm, vcmi, score
