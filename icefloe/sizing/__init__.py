# ------------------------------------------------------------------
# __init__.py  sizing of the CP and conventional integrators
# ------------------------------------------------------------------
from icefloe.integrator import IntegratorError
from icefloe.ota import OtaError
from icefloe.tables import TableError
from icefloe.sizing import (balance, checks, commonmode, conventional, corners, devices, flow,
                            method, network, noise, reduction, supply, switches, windows)
# every constant of the method, as before the split
from icefloe.sizing.method import *
from icefloe.sizing.reduction import reduce_corners
from icefloe.sizing.corners import (Corner, integration_time, signoff_corners, thermal_voltage,
                                    unit_capacitance)
from icefloe.sizing.switches import Switch, switch_junction, switch_resistance, window_floor
from icefloe.sizing.windows import (Window, common_mode_x, inside, refuse_outside, solve_headroom,
                                    window_checks, window_margin, window_refusal)
from icefloe.sizing.devices import (biased_points, box_check, box_ranges, build_devices,
                                    corner_points, tail_multiple, typical_points, whole_multiple)
from icefloe.sizing.noise import drain_noise, flicker_inband, ota_noise, thermal_inband
from icefloe.sizing.network import (Network, network, next_stage_charge, required_current,
                                    settling_prediction, signal_capacitance)
from icefloe.sizing.flow import State, common_mode_plan, overdrive, size_once, split_sinks
from icefloe.sizing.commonmode import Cmfb, SinkSplit, offset_refusal, offset_worst
from icefloe.sizing.conventional import size_conventional
from icefloe.sizing.checks import (corner_margins, dc_gain_least, predictions, saturation_rows,
                                   supply_current)
from icefloe.sizing.supply import branch_sum, corner_supply, supply_refusal, worst_supply

# ==================================================================
# Entry
# ==================================================================
def size(spec, tables, unit):
    """Size the CP integrator and the conventional one; raise SizingError when infeasible."""
    try:
        return _size(spec, tables, unit)
    except (IntegratorError, OtaError, TableError) as err:
        raise SizingError(f"sizing stopped: {err}") from err


def _size(spec, tables, unit):
    options = {}
    for cs2_bottom in (True, False):
        log = []
        state, devices, currents, plan = size_once(tables, spec, unit, cs2_bottom, log)
        options[cs2_bottom] = (state, devices, currents, log, plan)
    cs2_bottom = min(options, key=lambda key: (options[key][0].tail, options[key][0].cs_half,
                                               not key))
    state, devices, currents, log, plan = options[cs2_bottom]

    sigma, where = offset_worst(tables, spec, devices, signoff_corners(spec))
    reason = offset_refusal(sigma, where, state.split)
    if reason:
        raise SizingError(reason)

    supplies = corner_supply(plan["rows"], signoff_corners(spec))
    replicas = flow.replica_options(tables, spec, state, devices, signoff_corners(spec), unit)
    reason = supply_refusal(supplies)
    if reason:
        raise SizingError(reason)

    typical = typical_points(tables, spec, devices)
    vcmo = state.vcmo
    rows = saturation_rows(tables, spec, state, devices, vcmo)
    failing = [row for row in rows if row["margin"] < 0.0]
    if failing:
        worst = min(failing, key=lambda row: row["margin"])
        where = (f"box threshold {worst['threshold']:+d}, overdrive {worst['overdrive']:+d}"
                 if "threshold" in worst else f"{worst['corner']} at {worst['temp']:g} C")
        raise SizingError(f"saturation: {worst['role']} leaves saturation by "
                          f"{-worst['margin'] * 1e3:.1f} mV at {where}, V_X {worst['vx']:.3f} V, "
                          f"output {worst['vout']:.3f} V, {spec.supply_min:.2f} V")

    conv_tail, conv_currents, conv_units = size_conventional(tables, spec, unit, state, devices)
    predicted = predictions(tables, spec, unit, state, devices, cs2_bottom, vcmo)
    floor = window_floor(tables, spec, state.switch, 2 * state.cs_half * unit_capacitance(unit))
    x_low, x_high, out_low, out_high = box_ranges(spec, typical)
    half = state.cs_half * max(unit_capacitance(unit, cap) for cap in ("low", "nominal", "high"))
    _, sampling = commonmode.size_sampling_switch(tables, spec, half, state.vcmi)
    x_points = [balance.x_balance(tables, spec, corner, state.switch, state.sampling,
                                  state.cs_half * unit_capacitance(unit, corner.cap),
                                  state.vref_cm, state.vcmi, input_cm)
                for corner in signoff_corners(spec)
                for input_cm in (spec.input_cm_min, spec.input_cm_max)]
    windows = window_checks(spec, state.vref_cm, state.vcmi, floor, x_low, x_high)
    refuse_outside(windows)
    return {
        "state": state, "devices": devices, "currents": currents, "log": log,
        "cs2_bottom_at_series": cs2_bottom,
        "other_orientation": {"tail_ua": options[not cs2_bottom][0].tail * 1e6,
                              "cs_half": options[not cs2_bottom][0].cs_half},
        "vcmo": vcmo, "floor": floor, "x_range": (x_low, x_high), "out_range": (out_low, out_high),
        "windows": windows, "saturation": rows,
        "conventional": {"tail": conv_tail, "currents": conv_currents, "units": conv_units},
        "predictions": predicted, "common_mode": plan,
        "supply": {"design_ua": supply_current(devices) * 1e6, "corners": supplies,
                   "worst": worst_supply(supplies), "replica_options": replicas},
        "sampling": sampling, "x_balance": x_points,
    }
