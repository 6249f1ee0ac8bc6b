# ------------------------------------------------------------------
# flow.py  fixed-point sizing of the CP integrator
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, replace

from icefloe import integrator, ota
from icefloe.sizing.method import (BIAS_CURRENT, CMFB_MAX_UNITS, CMFB_UNITS, COEFFICIENT_BUDGET,
                                   DC_GAIN_TARGET, FLICKER_SHARE, ITERATIONS, LOAD_LENGTHS,
                                   NOISE_SHARE, OFFSET_SHARES, OFFSET_TARGET, PAIR_L_GROWTH,
                                   PAIR_L_MAX, PAIR_L_STEP, PFET_MIN_L, SWITCH_MAX_FINGERS,
                                   SWITCH_SHARE, VCMO_STEP, SizingError)
from icefloe.sizing.reduction import reduce_corners
from icefloe.sizing.corners import (Corner, integration_time, signoff_corners,
                                    unit_capacitance)
from icefloe.sizing.switches import Switch, window_floor
from icefloe.sizing.windows import common_mode_x, solve_headroom
from icefloe.sizing.devices import (box_ranges, build_devices, corner_points, gain_least,
                                    output_window, tail_multiple, typical_points)
from icefloe.sizing.noise import flicker_inband, ota_noise, thermal_inband
from icefloe.sizing.network import network, required_current, signal_capacitance
from icefloe.sizing.supply import corner_supply, worst_supply
from icefloe.sizing.commonmode import (Cmfb, SinkSplit, choose_split, cmfb_load, control_node,
                                       error_span, exact_replicas, feed_unit, injected_charge,
                                       lowest_vcmo, offset_over, plate_gain, refuse_clock_shift,
                                       pair_tau_check, predict_errors, refuse_window, sense_divider,
                                       settle_in_cycles, size_next_stage,
                                       size_sampling_switch, size_switch, switch_ranges,
                                       time_constants, window_rows)

# ==================================================================
# Sizing flow
# ==================================================================
@dataclass
class State:
    tail:     float
    pair_l:   float
    lengths:  dict
    switch:   Switch
    cs_half:  int
    ci:       int
    vref_cm:  float
    vcmi:     float
    cmfb:     Cmfb = Cmfb(CMFB_UNITS // 2, CMFB_UNITS // 2)
    split:    SinkSplit = None
    vcmo:     float = 0.7
    sampling: Switch = Switch(1)
    load_switch: Switch = Switch(1)


def _flicker_referral(kind):
    """Input-referred gain of the OTA's low-frequency noise, gamma_OS/(k alpha) of
    Table II at infinite gain."""
    return 0.5 if kind == "cp" else 1.0


def _hot_corners(spec):
    return [Corner(process, f"{process} at {spec.temp_max:g} C", spec.supply_min, spec.temp_max,
                   "low") for process in spec.corners]


def _vx_ends(spec, state):
    return (common_mode_x(state.vref_cm, state.vcmi, spec.input_cm_min),
            common_mode_x(state.vref_cm, state.vcmi, spec.input_cm_max))


def _networks(kind, tables, spec, corner, state, unit, devices, points, cs2_bottom, units=None):
    vx = max(_vx_ends(spec, state))
    cx_gate = points["pair"]["cgg"]
    out_junction = points["ncas"]["cjd"] + points["pcas"]["cjd"]
    if units is None:
        units = {"cs_half": state.cs_half, "ci": state.ci}
    cmfb = cmfb_load(state.cmfb, unit_capacitance(unit, corner.cap), tables, corner, state.vcmo)
    return network(kind, tables, spec, corner, units, unit, state.switch, cs2_bottom, cx_gate,
                   out_junction, vx, state.vref_cm, cmfb, state.sampling, state.load_switch)


def overdrive(device, point):
    """Vov = 2 ID/gm of the input pair, as the settling equations use it."""
    return 2.0 * device.current / point["gm"]


def _pair_and_loads(tables, corner, devices):
    return {role: ota.operating_point(tables, corner.process, corner.temp, devices[role])
            for role in ota.OFFSET_ROLES if role in devices}


def _offset_parts(tables, spec, devices, corners):
    """Worst offset sigma over the corners, with each role's part at that corner."""
    return offset_over(tables, spec, devices, corners)


def _flicker(tables, spec, devices, corners, kind="cp"):
    """Largest in-band 1/f noise over the corners at the integrator input, V rms,
    with the 1/f coefficient of each role at that corner."""
    referral = _flicker_referral(kind)
    candidates = []
    for corner in corners:
        points = _pair_and_loads(tables, corner, devices)
        _, parts = ota_noise(tables, corner.process, corner.temp, devices, points)
        candidates.append((flicker_inband(spec, sum(parts.values()), referral), parts))
    return max(candidates, key=lambda candidate: candidate[0])


def _thermal(tables, spec, corner, state, unit, devices, points, cs2_bottom, kind="cp",
             units=None):
    net = _networks(kind, tables, spec, corner, state, unit, devices, points, cs2_bottom, units)
    white_times_gm, _ = ota_noise(tables, corner.process, corner.temp, devices, points)
    noise = thermal_inband(spec, corner.temp, net.cs, net.shunt, signal_capacitance(net),
                           white_times_gm, net.beta, net.cload)
    return noise, net


def _next_length(role, length, why):
    """The next load length above the present one; why names the failing part."""
    longer = [value for value in LOAD_LENGTHS if value > length]
    if not longer:
        raise SizingError(f"{why} at the longest length of the {role} devices, "
                          f"{LOAD_LENGTHS[-1]:g} um")
    return longer[0]


def _ci_units(spec, cs_half, epsilon_1):
    """Ci units that bring the input-path coefficient nearest k, and the error left."""
    ideal = cs_half * (1.0 - epsilon_1) / spec.coefficient
    units = max(1, round(ideal))
    error = cs_half * (1.0 - epsilon_1) / units / spec.coefficient - 1.0
    return units, error


def _settled(state):
    return (state.tail, state.pair_l, dict(state.lengths), state.switch, state.cs_half,
            state.ci, state.vref_cm, state.vcmi, state.cmfb, state.split, state.vcmo,
            state.sampling, state.load_switch)


def split_sinks(tables, spec, devices, state, unit, corners):
    """The split of the sink and the fewest SC-CMFB units, equal for Cc and Cr, whose
    sensing capacitors keep the sense divider."""
    unit_cap = unit_capacitance(unit)

    def build(split):
        return build_devices(tables, spec, state.tail, state.pair_l, state.lengths, split)

    units = state.cmfb.cc_units
    while True:
        trial = Cmfb(units, units, state.cmfb.switches)

        def fits(parts, trial=trial):
            return window_miss(tables, spec, state, parts, corners, trial, unit)

        try:
            return choose_split(tables, spec, devices, trial, unit_cap, corners,
                                build, fits), trial
        except SizingError:
            if units >= CMFB_MAX_UNITS:
                raise
        units += 1


def replica_options(tables, spec, state, devices, corners, unit):
    """Every exact replica of the chosen split with its feed, its share of the
    output common-mode sigma, the error span, the worst predicted supply and why
    it misses the window or the gain, for the sizing report."""
    split = state.split
    fixed, control = devices["sink"], devices["sink_control"]
    ratio = (ota.operating_point(tables, "tt", spec.temp_nominal, fixed)["gm"]
             / ota.operating_point(tables, "tt", spec.temp_nominal, control)["gm"])
    rows = []
    for (scale, replica_fixed, replica_control, feed, fixed_finger, control_finger,
         sigma) in exact_replicas(spec, fixed, control, ratio, feed_unit(devices)):
        trial = replace(split, replica_fixed=replica_fixed, replica_control=replica_control,
                        feed_fingers=feed, replica_fixed_wf=fixed_finger,
                        replica_control_wf=control_finger)
        parts = build_devices(tables, spec, state.tail, state.pair_l, state.lengths, trial)
        errors = _errors(tables, spec, state, parts)
        down, up = error_span(errors, plate_gain(tables, spec, state.cmfb, unit, errors))
        corner, supply = worst_supply(corner_supply(errors, corners))
        rows.append({"scale": scale, "replica_fixed": replica_fixed,
                     "replica_control": replica_control, "fixed_wf": fixed_finger,
                     "control_wf": control_finger, "feed_fingers": feed,
                     "feed_ua": parts["replica_feed"].current * 1e6,
                     "sigma_mv": sigma * 1e3,
                     "error_mv": [min(row["error"] for row in errors) * 1e3,
                                  max(row["error"] for row in errors) * 1e3],
                     "down_mv": down * 1e3, "up_mv": up * 1e3,
                     "supply_ua": supply, "supply_corner": corner,
                     "miss": window_miss(tables, spec, state, parts, corners, state.cmfb,
                                         unit),
                     "chosen": trial == split})
    return rows


def _errors(tables, spec, state, devices):
    ends = _vx_ends(spec, state)
    return _remembered("errors", (id(tables), _devices_key(devices), ends),
                       lambda: predict_errors(tables, spec, devices, ends))


def window_miss(tables, spec, state, devices, corners, cmfb, unit):
    """Why a set of devices leaves no vcmo at which both outputs stay in the output
    window with the whole common-mode error's 3 sigma and the DC gain holds, or None.
    The refresh residual is left out here, and common_mode_plan counts it."""
    swing = spec.output_swing / 2.0
    out_low, out_high = output_window(tables, spec, devices)
    rows = _errors(tables, spec, state, devices)
    gain = plate_gain(tables, spec, cmfb, unit, rows)
    down, up = error_span(rows, gain)
    first = lowest_vcmo(out_low, swing, down, 0.0)
    last = math.floor((out_high - swing - up) / VCMO_STEP + 1e-9) * VCMO_STEP
    if first > last + 1e-9:
        return (f"output window: {down * 1e3:.1f} mV down and {up * 1e3:.1f} mV up of "
                f"common-mode error leave no vcmo between the cascode edges "
                f"{out_low:.4f} and {out_high:.4f} V")
    try:
        lowest_gain_vcmo(tables, spec, state, devices, corners, first, round(last, 6),
                         settled_shifts(rows, gain))
    except SizingError as err:
        return str(err)
    return None


# roles whose operating points set the DC gain and the nodes it is taken at
GAIN_ROLES = ("pair", "tail", "tail_diode", "source", "source_diode", "sink", "sink_control",
              "ncas", "ncas_diode", "pcas", "pcas_diode")

# results of the slow lookups, kept for the repeated states of the last iterations
_memo = {}


def _devices_key(devices):
    return tuple((role, device.l, device.wf, device.fingers, round(device.current, 15))
                 for role, device in sorted(devices.items()))


def _remembered(name, key, compute):
    key = (name, key)
    if key not in _memo:
        if len(_memo) > 4096:
            _memo.clear()
        _memo[key] = compute()
    return _memo[key]


def settled_shifts(rows, gain):
    """Output common mode less vcmo where the SC-CMFB settles, by corner and V_X end."""
    return {(row["condition"], row["vx"]): gain * row["error"] for row in rows}


def gain_at(tables, spec, state, devices, corners, vcmo, shifts):
    """Least predicted DC gain at each corner, dB, with the outputs about the common
    mode where the SC-CMFB settles at each V_X end."""
    parts = {role: devices[role] for role in GAIN_ROLES if role in devices}
    vx_ends = _vx_ends(spec, state)
    for corner in corners:
        for vx in vx_ends:
            if (corner.name, vx) not in shifts:
                raise SizingError(f"dc gain: no output common mode at {corner.name} and V_X "
                                  f"{vx:.3f} V")

    def compute():
        return {corner.name: 20.0 * math.log10(min(
            gain_least(tables, spec, corner, parts, (vx,), vcmo + shifts[(corner.name, vx)])
            for vx in vx_ends)) for corner in corners}
    key = tuple(round(shifts[(corner.name, vx)], 9) for corner in corners for vx in vx_ends)
    return _remembered("gain", (id(tables), _devices_key(parts), vx_ends, vcmo,
                                tuple(corners), key), compute)


def lowest_gain_vcmo(tables, spec, state, devices, corners, first, last, shifts):
    """Lowest vcmo on the VCMO_STEP grid from first to last at which the predicted DC
    gain, about the output common mode where the SC-CMFB settles, reaches
    DC_GAIN_TARGET at every corner, and those gains. The gain is not monotonic in
    vcmo (each cascode loses it near its own edge), so the grid is walked up from
    first."""
    steps = round((last - first) / VCMO_STEP)
    best = None
    for step in range(steps + 1):
        vcmo = round(first + step * VCMO_STEP, 6)
        gains = gain_at(tables, spec, state, devices, corners, vcmo, shifts)
        if min(gains.values()) >= DC_GAIN_TARGET:
            return vcmo, gains
        if best is None or min(gains.values()) > min(best[1].values()):
            best = (vcmo, gains)
    worst = min(best[1], key=best[1].get)
    raise SizingError(f"dc gain: at best {best[1][worst]:.1f} dB at {worst} (vcmo "
                      f"{best[0]:.3f} V), below {DC_GAIN_TARGET:g} dB at every vcmo from "
                      f"{first:.3f} to {last:.3f} V that the output window allows")


def common_mode_plan(tables, spec, state, unit, devices, corners, cs2_bottom):
    """vcmo, the SC-CMFB switches and every common-mode figure of one sized state."""
    swing = spec.output_swing / 2.0
    out_low, out_high = output_window(tables, spec, devices)
    rows = _errors(tables, spec, state, devices)
    gain = plate_gain(tables, spec, state.cmfb, unit, rows)
    shift, shift_at = refuse_clock_shift(spec, state.cmfb, unit)
    down, up = error_span(rows, gain)
    phase = integration_time(spec)

    # residual of the largest kick of a cycle at the end of phase 1
    figures, residual = {}, 0.0
    for corner in corners:
        points = corner_points(tables, corner, devices)
        net = _networks("cp", tables, spec, corner, state, unit, devices, points, cs2_bottom)
        cap = unit_capacitance(unit, corner.cap)
        node = control_node(tables, corner, devices, points, state.cmfb, cap)
        divider = sense_divider(state.cmfb, cap, node)
        tau_cm, tau_diff = time_constants(net.cload, net.beta, points["pair"]["gm"],
                                          points["sink_control"]["gm"], divider)
        kick = (injected_charge(tables, corner, state.cmfb.switch("output"), state.vcmo)
                + injected_charge(tables, corner, state.switch, state.vcmo)) / net.cload
        left = kick * math.exp(-phase / tau_cm)
        residual = max(residual, left)
        figures[corner.name] = {"control_node_pf": node * 1e12,
                                "control_gates_pf": 2.0 * points["sink_control"]["cgg"] * 1e12,
                                "divider": divider,
                                "cm_tau_ns": tau_cm * 1e9, "diff_tau_ns": tau_diff * 1e9,
                                "kick_mv": kick * 1e3, "residual_mv": left * 1e3}

    # lowest vcmo of the window, raised until the DC gain holds at every corner,
    # because the NMOS cascode at the low swing end loses gain near its edge
    first = lowest_vcmo(out_low, swing, down, residual)
    last = math.floor((out_high - swing - up - residual) / VCMO_STEP + 1e-9) * VCMO_STEP
    vcmo, gains = lowest_gain_vcmo(tables, spec, state, devices, corners, first,
                                   max(first, round(last, 6)), settled_shifts(rows, gain))
    window = window_rows(vcmo, swing, down, up, residual, out_low, out_high)
    refuse_window(window)

    # switches from their peak on-resistance over each node's range
    refresh = state.cmfb.cr_units * max(unit_capacitance(unit, cap) for cap in ("low", "nominal",
                                                                                "high"))
    switches, peaks = [], {}
    for kind, (low, high) in switch_ranges(spec, vcmo, rows, down, up, residual).items():
        switch, resistance, where, node = size_switch(tables, spec, low, high, refresh)
        switches.append((kind, switch))
        peaks[kind] = {"fingers": switch.fingers, "wn": switch.wn, "wp": switch.wp,
                       "range": [low, high], "peak_ohm": resistance, "peak_at": where,
                       "peak_node": node, "tau_ns": resistance * refresh * 1e9}
    cmfb = Cmfb(state.cmfb.cc_units, state.cmfb.cr_units, tuple(switches))
    pairs = {"phase 2": ("vcmo", "reference"), "phase 1": ("output", "control")}
    taus = {}
    for name, (first, second) in pairs.items():
        tau, holds = pair_tau_check(peaks[first]["peak_ohm"], peaks[second]["peak_ohm"],
                                    refresh, phase)
        if not holds:
            raise SizingError(f"cmfb switches: the {name} pair charges Cr with {tau * 1e9:.2f} ns, "
                              f"more than a tenth of the {phase * 1e9:.1f} ns phase")
        taus[name] = tau * 1e9

    output_low, output_high = switch_ranges(spec, vcmo, rows, down, up, residual)["output"]
    next_stage = size_next_stage(tables, spec, output_low, output_high)

    initial = gain * max(abs(row["error"]) + 3.0 * row["sigma"] for row in rows)
    return {"vcmo": vcmo, "cmfb": cmfb, "rows": rows, "gains_db": gains, "plate_gain": gain,
            "clock_shift": (shift, shift_at),
            "next_stage": next_stage,
            "window_vcmo": lowest_vcmo(out_low, swing, down, residual), "down": down, "up": up,
            "residual": residual, "out_range": (out_low, out_high), "window": window,
            "switches": peaks, "pair_tau_ns": taus, "corners": figures,
            "settle_in": settle_in_cycles(cmfb.rho, initial), "initial_error": initial}


def size_once(tables, spec, unit, cs2_bottom, log):
    """Fixed-point sizing of the CP integrator for one orientation of Cs2."""
    corners = signoff_corners(spec)
    hot = _hot_corners(spec)
    budget = NOISE_SHARE * spec.noise_target
    state = State(tail=10e-6, pair_l=PFET_MIN_L, lengths={"source": 0.5, "sink": 0.5},
                  switch=Switch(1), cs_half=4, ci=8, vref_cm=0.25, vcmi=0.15)
    tt = corners[[corner.process for corner in corners].index("tt")] \
        if "tt" in spec.corners else corners[0]

    splitting = False
    for iteration in range(ITERATIONS):
        before = _settled(state)
        devices = build_devices(tables, spec, state.tail, state.pair_l, state.lengths)

        # loads: longer until their offset parts fit their shares
        sigma, parts, _ = _offset_parts(tables, spec, devices, corners)
        for role in ("source", "sink"):
            limit = math.sqrt(OFFSET_SHARES[role]) * OFFSET_TARGET
            if parts[role] > limit:
                state.lengths[role] = _next_length(
                    role, state.lengths[role], f"offset: the {role} part "
                    f"{parts[role] * 1e3:.3g} mV exceeds its share {limit * 1e3:.3g} mV")

        # pair: longer until 1/f and its offset part fit
        flicker_share = FLICKER_SHARE * spec.noise_target
        pair_limit = math.sqrt(OFFSET_SHARES["pair"]) * OFFSET_TARGET
        while True:
            flicker, flicker_parts = _flicker(tables, spec, devices, hot)
            _, parts, _ = _offset_parts(tables, spec, devices, corners)
            if flicker <= flicker_share and parts["pair"] <= pair_limit:
                break
            loudest = max(flicker_parts, key=flicker_parts.get)
            if flicker > flicker_share and loudest != "pair":
                state.lengths[loudest] = _next_length(
                    loudest, state.lengths[loudest], f"noise: the {loudest} devices hold the "
                    f"largest 1/f part ({flicker * 1e6:.3g} uV against "
                    f"{flicker_share * 1e6:.3g} uV)")
                devices = build_devices(tables, spec, state.tail, state.pair_l, state.lengths)
                continue
            longer = round(max(state.pair_l + PAIR_L_STEP, state.pair_l * PAIR_L_GROWTH)
                           / PAIR_L_STEP) * PAIR_L_STEP
            if longer > PAIR_L_MAX:
                what = "1/f share" if flicker > flicker_share else "offset share"
                raise SizingError(f"noise: the input pair cannot meet its {what} at L = "
                                  f"{PAIR_L_MAX:g} um ({flicker * 1e6:.3g} uV of 1/f against "
                                  f"{flicker_share * 1e6:.3g} uV)")
            state.pair_l = round(longer, 6)
            devices["pair"] = replace(devices["pair"], l=state.pair_l)
        if flicker >= budget:
            raise SizingError(f"noise: the 1/f part {flicker * 1e6:.3g} uV leaves nothing of "
                              f"{budget * 1e6:.3g} uV for the sampled noise")

        # Sinks split for the common-mode loop, with their replica. The split is
        # chosen only once the whole-sink design has settled, because the early
        # iterations' short loads cannot meet its offset and gain.
        if splitting:
            state.split, state.cmfb = split_sinks(tables, spec, devices, state, unit, corners)
            devices = build_devices(tables, spec, state.tail, state.pair_l, state.lengths,
                                    state.split)

            # the controlled part adds its own 1/f noise to what the sampled noise may use
            flicker, _ = _flicker(tables, spec, devices, hot)
            if flicker >= budget:
                raise SizingError(f"noise: the 1/f part {flicker * 1e6:.3g} uV with the split "
                                  f"sink leaves nothing of {budget * 1e6:.3g} uV for the "
                                  f"sampled noise")

        # sampling capacitor from the rest of the budget at the hottest corners
        thermal_limit = math.sqrt(max(0.0, budget ** 2 - flicker ** 2))
        hot_points = [corner_points(tables, corner, devices) for corner in hot]
        cs_half = 1
        while True:
            trial = replace(state, cs_half=cs_half, ci=max(1, round(cs_half / spec.coefficient)))
            worst = max(_thermal(tables, spec, corner, trial, unit, devices, points,
                                 cs2_bottom)[0] for corner, points in zip(hot, hot_points))
            if worst <= thermal_limit:
                break
            cs_half += 1
            if cs_half > 400:
                raise SizingError(f"noise: no sampling capacitor up to 400 units a half meets "
                                  f"{thermal_limit * 1e6:.3g} uV of thermal noise")
        state.cs_half = cs_half

        # integrating capacitor corrected for the input-path coefficient error
        tt_points = corner_points(tables, tt, devices)
        trial = replace(state, ci=round(cs_half / spec.coefficient))
        net = _networks("cp", tables, spec, tt, trial, unit, devices, tt_points, cs2_bottom)
        epsilon_1, _ = integrator.coefficient_errors(net.cs, net.cp_top, net.cp_bottom)
        state.ci, error = _ci_units(spec, state.cs_half, epsilon_1)
        while abs(error) > COEFFICIENT_BUDGET:
            state.cs_half += 1
            state.ci, error = _ci_units(spec, state.cs_half, epsilon_1)

        # windows and the OTA input range
        typical = typical_points(tables, spec, devices)
        x_low, x_high, _, _ = box_ranges(spec, typical)
        floor = window_floor(tables, spec, state.switch,
                             2 * state.cs_half * unit_capacitance(unit))
        state.vref_cm, state.vcmi, _ = solve_headroom(spec, floor, x_low, x_high)
        half = state.cs_half * max(unit_capacitance(unit, cap) for cap in ("low", "nominal",
                                                                            "high"))
        state.sampling, _ = size_sampling_switch(tables, spec, half, state.vcmi)

        # current at every corner, then the switches against the OTA pole
        currents, ratios = {}, {}
        for corner in corners:
            points = corner_points(tables, corner, devices)
            net = _networks("cp", tables, spec, corner, state, unit, devices, points, cs2_bottom)
            vov = overdrive(devices["pair"], points["pair"])
            split, _, _, tau_switch = required_current(spec, net, vov)
            currents[corner.name] = split.current
            ratios[corner.name] = tau_switch * net.beta * state.tail / (net.cload * vov)
        _, required = reduce_corners(currents)
        state.tail = tail_multiple(required) * BIAS_CURRENT
        if max(ratios.values()) > SWITCH_SHARE:
            state.switch = Switch(state.switch.fingers + 1)
            if state.switch.fingers > SWITCH_MAX_FINGERS:
                raise SizingError("switches: no transmission gate up to "
                                  f"{SWITCH_MAX_FINGERS} fingers keeps the switch pole below "
                                  f"{SWITCH_SHARE:g} of the OTA's")

        # output common mode and the SC-CMFB switches
        if splitting:
            plan = common_mode_plan(tables, spec, state, unit, devices, corners, cs2_bottom)
            state.vcmo, state.cmfb = plan["vcmo"], plan["cmfb"]
            state.load_switch = Switch(plan["next_stage"]["load"]["fingers"])

        after = _settled(state)
        log.append({"iteration": iteration, "tail_ua": state.tail * 1e6, "pair_l": state.pair_l,
                    "cs_half": state.cs_half, "ci": state.ci,
                    "switch_fingers": state.switch.fingers, "vcmo": state.vcmo,
                    "cmfb_units": [state.cmfb.cc_units, state.cmfb.cr_units]})
        if after == before:
            if splitting:
                return state, devices, currents, plan
            splitting = True
    raise SizingError(f"sizing does not settle in {ITERATIONS} iterations")
