# ------------------------------------------------------------------
# commonmode.py  split sinks, replica bias and the SC-CMFB
# ------------------------------------------------------------------
import math
from dataclasses import dataclass

from icefloe import integrator, ota
from icefloe.ota import Device
from icefloe.tables import TableError
from icefloe.sizing.method import (BIAS_CURRENT, CLOCK_SHIFT_LIMIT, CMFB_SWITCH_SHARE,
                                   CONTROL_MAX_FINGERS, CONTROL_MAX_SHARE, FINGER_WIDTHS,
                                   LOAD_LENGTHS, PLATES, NEXT_STAGE_SHARE,
                                   OFFSET_TARGET, REFRESH, SAMPLING_FINENESS,
                                   SENSE_DIVIDER, SETTLE_IN_TOLERANCE, SWITCH_MAX_FINGERS,
                                   VCMO_STEP, WINDOW_TOLERANCE, SizingError)
from icefloe.sizing.corners import (Corner, integration_time, signoff_corners,
                                    unit_capacitance)
from icefloe.sizing.switches import Switch, switch_junction, switch_resistance

# gate-voltage search range of every solve, V
GATE_LOW  = 0.1
GATE_HIGH = 1.6
SOLVE_STEPS = 40

# design drain voltage of the sink parts and of the replica, as build_devices uses
SINK_VDS    = 0.3
REPLICA_VDS = 0.8


@dataclass(frozen=True)
class SinkSplit:
    """Fixed and controlled part of each sink, the replica and its feed."""
    control_l:       float
    control_wf:      float
    control_fingers: int
    fixed_fingers:   int
    replica_fixed:   int
    replica_control: int
    feed_fingers:    int
    fixed_current:   float
    control_current: float
    replica_fixed_wf:   float
    replica_control_wf: float

    @property
    def scale(self):
        return (self.control_fingers * self.control_wf
                / (self.replica_control * self.replica_control_wf))


@dataclass(frozen=True)
class Cmfb:
    """Sensing and refresh capacitors a side, and the switch of each kind."""
    cc_units: int
    cr_units: int
    switches: tuple = ()

    @property
    def rho(self):
        return self.cc_units / (self.cc_units + self.cr_units)

    def switch(self, kind):
        return dict(self.switches).get(kind, Switch(1))


# ==================================================================
# Split devices
# ==================================================================
def split_devices(devices, split):
    """The OTA devices with each sink split and the replica and its feed added."""
    sink, feed = devices["sink"], devices["source_diode"]
    total = split.fixed_current + split.control_current
    if abs(total - sink.current) > 1e-12:
        raise SizingError(f"common mode: the split carries {total * 1e6:.3f} uA, the sink "
                          f"{sink.current * 1e6:.3f} uA")
    scale = split.scale
    parts = dict(devices)
    parts["sink"] = Device("sink", sink.l, sink.wf, split.fixed_fingers, split.fixed_current,
                           vds=SINK_VDS)
    parts["sink_control"] = Device("sink_control", split.control_l, split.control_wf,
                                   split.control_fingers, split.control_current, vds=SINK_VDS)
    parts["replica_fixed"] = Device("replica_fixed", sink.l, split.replica_fixed_wf,
                                    split.replica_fixed, split.fixed_current / scale,
                                    vds=REPLICA_VDS)
    parts["replica_control"] = Device("replica_control", split.control_l,
                                      split.replica_control_wf, split.replica_control,
                                      split.control_current / scale, vds=REPLICA_VDS)
    parts["replica_feed"] = Device("replica_feed", feed.l, feed.wf, split.feed_fingers,
                                   total / scale, vds=1.0)
    return parts


def feed_unit(devices):
    """Current of one finger of the vbp1 diode's geometry, A."""
    diode = devices["source_diode"]
    return diode.current / diode.fingers


# ==================================================================
# Currents at a gate voltage
# ==================================================================
@dataclass(frozen=True)
class Condition:
    """A process, temperature and supply, with an optional corner of the tolerance box."""
    name:      str
    process:   str
    temp:      float
    vdd:       float
    threshold: int = 0
    overdrive: int = 0


def current(tables, spec, condition, device, vgs, vds, width=None):
    """Drain current of a device at a gate voltage, in the box when the condition asks.

    In the box VT moves by tol_threshold of itself and VGS - VT by
    tol_overdrive, so the table is read at the gate voltage that gives the
    typical device the same overdrive.
    """
    width = device.w if width is None else width
    vds = min(2.0, max(0.0, vds))
    gate = vgs
    if condition.threshold or condition.overdrive:
        vth = tables.value(condition.process, device.dev, "vth", condition.temp, device.l,
                           device.wf, min(2.0, max(0.0, vgs)), vds)
        shifted = vth * (1.0 + condition.threshold * spec.tol_threshold)
        gate = vth + (vgs - shifted) / (1.0 + condition.overdrive * spec.tol_overdrive)
    gate = min(2.0, max(0.0, gate))
    return width * tables.value(condition.process, device.dev, "id_w", condition.temp, device.l,
                                device.wf, gate, vds)


def _solve(function, target, what):
    """Gate voltage at which a rising current function reaches target."""
    low, high = GATE_LOW, GATE_HIGH
    if function(low) > target:
        raise SizingError(f"common mode: {what} draws more than {target * 1e6:.3f} uA even at "
                          f"{low:g} V")
    if function(high) < target:
        raise SizingError(f"common mode: {what} cannot reach {target * 1e6:.3f} uA below "
                          f"{high:g} V")
    return integrator.boundary(low, high, lambda gate: function(gate) < target, SOLVE_STEPS)


def _diode(tables, spec, condition, device, target):
    return _solve(lambda v: current(tables, spec, condition, device, v, v), target,
                  f"the {device.role} diode")


def balance(tables, spec, condition, fixed, control, need, vds):
    """Common gate voltage at which both parts of a sink carry need together."""
    return _solve(lambda v: current(tables, spec, condition, fixed, v, vds)
                  + current(tables, spec, condition, control, v, vds), need, "the sink")


# ==================================================================
# Output common-mode error
# ==================================================================
def mirrored(tables, spec, condition, devices, diode_role, mirror_role, ref_vgs):
    """Current that an nfet mirror of the reference sends into a pfet diode, and the
    diode's gate voltage."""
    vsg = 1.0
    for _ in range(3):
        into = current(tables, spec, condition, devices[mirror_role], ref_vgs,
                       condition.vdd - vsg)
        vsg = _diode(tables, spec, condition, devices[diode_role], into)
    return into, vsg


def bias_point(tables, spec, condition, devices, vx):
    """Bias nodes and the current of every branch from vdd, from the reference
    current as the mirrors deliver it, each device at its own drain voltage."""
    ref_vgs = _diode(tables, spec, condition, devices["ref"], BIAS_CURRENT)
    source_into, source_vsg = mirrored(tables, spec, condition, devices, "source_diode",
                                       "mirror_source", ref_vgs)
    tail_into, tail_vsg = mirrored(tables, spec, condition, devices, "tail_diode", "mirror_tail",
                                   ref_vgs)
    pcas_into, pcas_vsg = mirrored(tables, spec, condition, devices, "pcas_diode", "mirror_pcas",
                                   ref_vgs)

    # cascode gates and the folding node
    ncas_gate = 0.8
    for _ in range(3):
        ncas_feed = current(tables, spec, condition, devices["ncas_feed"], source_vsg,
                            condition.vdd - ncas_gate)
        ncas_gate = _diode(tables, spec, condition, devices["ncas_diode"], ncas_feed)
    source = devices["source"]
    pcas = devices["pcas"]
    source_drain = condition.vdd - pcas_vsg + _solve(
        lambda v: current(tables, spec, condition, pcas, v, 0.5), source.current, "the pcas")
    source_current = current(tables, spec, condition, source, source_vsg,
                             condition.vdd - source_drain)
    ncas = devices["ncas"]
    fold = ncas_gate - _solve(lambda v: current(tables, spec, condition, ncas, v, 0.5),
                              source_current, "the ncas")

    # tail at its drain voltage, half of it into each folding node
    pair = devices["pair"]
    pair_vsg = _solve(lambda v: current(tables, spec, condition, pair, v, 0.8), pair.current,
                      "the pair")
    tail_current = current(tables, spec, condition, devices["tail"], tail_vsg,
                           condition.vdd - vx - pair_vsg)

    # replica and its feed
    feed = devices["replica_feed"]
    reference = 0.8
    for _ in range(3):
        feed_current = current(tables, spec, condition, feed, source_vsg,
                               condition.vdd - reference)
        reference = _solve(lambda v: current(tables, spec, condition, devices["replica_fixed"],
                                             v, v)
                           + current(tables, spec, condition, devices["replica_control"], v, v),
                           feed_current, "the replica")

    branches = {"tail": tail_current, "sources": 2.0 * source_current,
                "replica_feed": feed_current, "tail_diode": tail_into,
                "source_diode": source_into, "pcas_diode": pcas_into, "ncas_feed": ncas_feed}
    return {"fold": fold, "cmref": reference, "need": source_current + 0.5 * tail_current,
            "branches": branches}


def common_mode_error(tables, spec, condition, devices, vx):
    """V(cmref), the control voltage the sinks need, and the output common-mode
    error between them, with the supply current of each branch."""
    bias = bias_point(tables, spec, condition, devices, vx)
    reference, fold, need = bias["cmref"], bias["fold"], bias["need"]

    # the controlled part makes up what the fixed part leaves
    fixed_current = current(tables, spec, condition, devices["sink"], reference, fold)
    if fixed_current >= need:
        raise SizingError(f"common mode: at {condition.name} the fixed sink part alone draws "
                          f"{fixed_current * 1e6:.3f} uA against the {need * 1e6:.3f} uA the "
                          f"sink needs, so the loop cannot close")
    control = _solve(lambda v: current(tables, spec, condition, devices["sink_control"], v,
                                       fold), need - fixed_current, "the controlled part")
    return {"cmref": reference, "cmfb": control, "error": control - reference, "fold": fold,
            "need_ua": need * 1e6, "feed_ua": bias["branches"]["replica_feed"] * 1e6,
            "supply_ua": {name: value * 1e6 for name, value in bias["branches"].items()}}


def _sigma_vt(spec, device, fingers=None, finger=None):
    fingers = device.fingers if fingers is None else fingers
    finger = device.wf if finger is None else finger
    name = spec.nfet if device.dev == "nfet" else spec.pfet
    return ota.sigma_vt(name, finger * fingers, device.l)


def error_sigma(spec, devices, points):
    """Sigma of the output common-mode error from mismatch, V, and the replica's part.

    An offset of the replica's gate moves the error by -(1 + gm_f/gm_c) times
    itself; the two sinks' parts enter as their average, and a current error
    of the feed, the sources or the tail as that current over gm_c.
    """
    gm_fixed, gm_control = points["sink"]["gm"], points["sink_control"]["gm"]
    ratio = gm_fixed / gm_control
    replica = math.hypot(ratio * _sigma_vt(spec, devices["replica_fixed"]),
                         _sigma_vt(spec, devices["replica_control"]))
    sinks = math.hypot(ratio * _sigma_vt(spec, devices["sink"]),
                       _sigma_vt(spec, devices["sink_control"])) / math.sqrt(2.0)
    currents = 0.0
    for role, share in (("replica_feed", 1.0), ("source", 1.0 / math.sqrt(2.0)),
                        ("tail", 0.5)):
        device = devices[role]
        relative = points[role]["gm"] / device.current * _sigma_vt(spec, device)
        need = devices["sink"].current + devices["sink_control"].current
        currents += (share * relative * need / gm_control) ** 2
    total = math.sqrt(replica ** 2 + sinks ** 2 + currents + bias_chain(spec, devices, points))
    return total, replica


def bias_chain(spec, devices, points):
    """Variance of the output common-mode error from the bias diodes and their
    nfet mirrors, V^2.

    The tail diode or its mirror moves the tail current, and half of that
    lands in each sink. The source diode or its mirror moves vbp1, so both
    sources and the replica's feed, and the feed's share takes back the
    sources' part, which leaves minus half the tail current's worth. Both
    chains therefore act as a relative error of I_tail/2, and the shared
    reference diode, which moves both mirrors alike, cancels.
    """
    gm_control = points["sink_control"]["gm"]
    half_tail = devices["tail"].current / 2.0
    variance = 0.0
    for role, follower in (("tail_diode", "tail"), ("mirror_tail", "mirror_tail"),
                           ("source_diode", "source"), ("mirror_source", "mirror_source")):
        if role not in devices:
            continue
        if follower not in points:
            raise SizingError(f"common mode: no operating point of {follower} for the bias chain")
        density = points[follower]["gm"] / devices[follower].current
        relative = density * _sigma_vt(spec, devices[role])
        variance += (relative * half_tail / gm_control) ** 2
    return variance


# ==================================================================
# Choice of the split
# ==================================================================
def _density(tables, temp, l, wf, vgs):
    return tables.value("tt", "nfet", "id_w", temp, l, wf, vgs, SINK_VDS)


def _fingers_of(width, widths):
    """Widest finger of widths that makes up width in a whole count, as (count, finger)."""
    for finger in sorted(widths, reverse=True):
        count = width / finger
        if count >= 1.0 - 1e-9 and abs(count - round(count)) < 1e-6:
            return round(count), finger
    return None


def exact_replicas(spec, fixed, control, gm_ratio, unit):
    """Exact replica scalings of a split, each with its finger counts and widths, its
    feed fingers and sigma, least feed first.

    Each part of the replica keeps its own length and the two parts their width
    ratio. A finger may be narrower than the part it copies, which the error
    prediction then reads at its own width. Of two realisations of one scale the
    wider fingers are kept.
    """
    need = fixed.current + control.current
    found = {}
    for finger in FINGER_WIDTHS:
        if finger > control.wf:
            continue
        for count in range(1, control.fingers * round(control.wf / FINGER_WIDTHS[0]) + 1):
            scale = control.w / (count * finger)
            if scale < 1.0 - 1e-9:
                break
            fixed_part = _fingers_of(fixed.w / scale,
                                     [width for width in FINGER_WIDTHS if width <= fixed.wf])
            if fixed_part is None:
                continue
            feed = need / scale / unit
            if abs(feed - round(feed)) > 1e-6 or round(feed) < 1:
                continue
            key = round(scale, 6)
            if key in found and found[key][4] + found[key][5] >= finger + fixed_part[1]:
                continue
            sigma = math.hypot(gm_ratio * _sigma_vt(spec, fixed, fixed_part[0], fixed_part[1]),
                               _sigma_vt(spec, control, count, finger))
            found[key] = (scale, fixed_part[0], count, round(feed), fixed_part[1], finger, sigma)
    return sorted(found.values(), key=lambda row: (row[3], -row[4] - row[5]))


def control_node(tables, corner, devices, points, cmfb, unit_cap):
    """Capacitance on the control node: both controlled parts' gates, the top plates
    of Cc and Cr, and the control-side switches."""
    gates = 2.0 * points["sink_control"]["cgg"]
    plates = 2.0 * (cmfb.cc_units + cmfb.cr_units) * unit_cap * PLATES["top"]
    node = points["sink_control"]["vgs"]
    junctions = 2.0 * switch_junction(tables, corner, cmfb.switch("control"), node)
    return gates + plates + junctions


def sense_divider(cmfb, unit_cap, node):
    sensing = 2.0 * (cmfb.cc_units + cmfb.cr_units) * unit_cap
    return sensing / (sensing + node)


def candidates(tables, spec, devices, cmfb, unit_cap):
    """Every split of the sink with each of its exact replicas, least feed first, then
    the lightest control node."""
    sink = devices["sink"]
    temp = spec.temp_nominal
    tt = Condition("tt", "tt", temp, spec.supply_nominal)
    typical = ota.operating_point(tables, "tt", temp, sink)
    gate = typical["vgs"]
    unit = feed_unit(devices)
    found = []
    for l in LOAD_LENGTHS:
        if l > sink.l:
            continue
        for wf in FINGER_WIDTHS:
            for fingers in range(1, CONTROL_MAX_FINGERS + 1):
                share = fingers * wf * _density(tables, temp, l, wf, gate)
                if share > CONTROL_MAX_SHARE * sink.current:
                    break
                fixed_fingers = round((sink.current - share)
                                      / (sink.wf * _density(tables, temp, sink.l, sink.wf, gate)))
                if fixed_fingers < 1:
                    continue
                fixed = Device("sink", sink.l, sink.wf, fixed_fingers, sink.current, vds=SINK_VDS)
                control = Device("sink_control", l, wf, fingers, sink.current, vds=SINK_VDS)
                try:
                    common = balance(tables, spec, tt, fixed, control, sink.current, SINK_VDS)
                except SizingError:
                    continue
                fixed_current = current(tables, spec, tt, fixed, common, SINK_VDS)
                control_current = sink.current - fixed_current
                fixed = Device("sink", sink.l, sink.wf, fixed_fingers, fixed_current,
                               vds=SINK_VDS)
                control = Device("sink_control", l, wf, fingers, control_current, vds=SINK_VDS)
                try:
                    fixed_point = ota.operating_point(tables, "tt", temp, fixed)
                    control_point = ota.operating_point(tables, "tt", temp, control)
                except TableError:
                    continue
                ratio = fixed_point["gm"] / control_point["gm"]
                node = 2.0 * control_point["cgg"] + 2.0 * (cmfb.cc_units + cmfb.cr_units) \
                    * unit_cap * PLATES["top"]
                for (_, replica_fixed, replica_control, feed, fixed_finger, control_finger,
                     sigma) in exact_replicas(spec, fixed, control, ratio, unit):
                    split = SinkSplit(l, wf, fingers, fixed_fingers, replica_fixed,
                                      replica_control, feed, fixed_current, control_current,
                                      fixed_finger, control_finger)
                    found.append((feed, node, split, sigma))
    found.sort(key=lambda row: (row[0], row[1], row[2].control_l, row[2].control_wf,
                                -row[2].replica_fixed_wf - row[2].replica_control_wf))
    return found


def choose_split(tables, spec, devices, cmfb, unit_cap, corners, build=None, fits=None):
    """The split of least feed current whose control node leaves the sensing capacitors
    at least SENSE_DIVIDER of the node, whose offset holds at every corner and which
    fits, where fits(parts) gives the reason a split's devices miss the output window
    or the gain, or None. build turns a split into the OTA's devices, split_devices by
    default. Where no split meets the offset target, the one with the least offset is
    returned, and the sizing refuses it once the rest has settled. Where some meet it
    and none fits, the last miss is raised."""
    why = "no split of the sink has an exact replica"
    least, missed = None, None
    for feed, node, split, _ in candidates(tables, spec, devices, cmfb, unit_cap):
        if sense_divider(cmfb, unit_cap, node) < SENSE_DIVIDER:
            why = (f"the controlled parts put {node * 1e15:.0f} fF on the control node, "
                   f"more than the sensing capacitors allow")
            continue
        parts = build(split) if build is not None else split_devices(devices, split)
        worst = offset_worst(tables, spec, parts, corners)
        if worst[0] > OFFSET_TARGET:
            if least is None or worst[0] < least[0]:
                least = (worst[0], split)
            continue
        reason = fits(parts) if fits is not None else None
        if reason is None:
            return split
        missed = reason
    if missed is not None:
        raise SizingError(f"common mode: {missed}")
    if least is None:
        raise SizingError(f"common mode: {why}")
    return least[1]


def offset_refusal(sigma, where, split):
    """Why an offset with the controlled part counted is past the target, or None."""
    if sigma <= OFFSET_TARGET:
        return None
    return (f"offset: {sigma * 1e3:.3f} mV at {where} with the controlled part of "
            f"{split.control_wf * split.control_fingers:g}/{split.control_l:g} um counted, "
            f"past the {OFFSET_TARGET * 1e3:.2f} mV target")


def offset_over(tables, spec, devices, corners):
    """Greatest offset sigma over the corners, every OTA device counted, with each
    role's part and the corner; the first corner wins a tie."""
    candidates = []
    for corner in corners:
        points = {role: ota.operating_point(tables, corner.process, corner.temp, devices[role])
                  for role in ota.OFFSET_ROLES if role in devices}
        sigma, parts = ota.offset_sigma(devices, points, spec.nfet, spec.pfet)
        candidates.append((sigma, parts, corner))
    return max(candidates, key=lambda candidate: candidate[0])


def offset_worst(tables, spec, devices, corners):
    """Greatest offset sigma over the corners and the name of its corner."""
    sigma, _, corner = offset_over(tables, spec, devices, corners)
    return sigma, corner.name


# ==================================================================
# Conditions of the error prediction
# ==================================================================
def conditions(spec):
    """Sign-off corners, the crossings of the corner table, and the tolerance box."""
    rows = [Condition(corner.name, corner.process, corner.temp, corner.vdd)
            for corner in signoff_corners(spec)]
    crossings = (("ss", spec.supply_min, spec.temp_min), ("ff", spec.supply_min, spec.temp_max))
    for process, vdd, temp in crossings:
        if process in spec.corners:
            rows.append(Condition(f"{process} at {vdd:.2f} V, {temp:g} C", process, temp, vdd))
    for threshold, overdrive in ota.BOX_SIGNS:
        rows.append(Condition(f"box threshold {threshold:+d}, overdrive {overdrive:+d}", "tt",
                              spec.temp_nominal, spec.supply_min, threshold, overdrive))
    return rows


def predict_errors(tables, spec, devices, vx_ends):
    """Error at every condition and both V_X ends, with its sigma there."""
    rows = []
    for condition in conditions(spec):
        temp = condition.temp
        points = {role: ota.operating_point(tables, condition.process, temp, devices[role])
                  for role in ("sink", "sink_control", "replica_feed", "source", "tail",
                               "mirror_tail", "mirror_source") if role in devices}
        sigma, replica = error_sigma(spec, devices, points)
        for vx in vx_ends:
            row = common_mode_error(tables, spec, condition, devices, vx)
            rows.append({"condition": condition.name, "vx": vx, "sigma": sigma,
                         "replica_sigma": replica, **row})
    return rows


def error_span(rows, gain=1.0):
    """Greatest downward and upward excursion of the output common mode, each with
    3 sigma, the control-node error taken to the outputs by the plate gain."""
    down = max(gain * (max(0.0, -row["error"]) + 3.0 * row["sigma"]) for row in rows)
    up = max(gain * (max(0.0, row["error"]) + 3.0 * row["sigma"]) for row in rows)
    return down, up


def plate_gain(tables, spec, cmfb, unit, rows):
    """Gain from the control-node error V(cmfb) - V(cmref) to the output common mode.

    The top plate of Cr swings between the control node in phase 1 and cmref in
    phase 2, and everything on it swings with it: the junctions of the control
    and reference switches and the plate's wiring to every other net. In the
    steady state the charge of the plate's node returns each cycle, so
    V_ocm - vcmo = (1 + C_T/Cr)(V(cmfb) - V(cmref)), with C_T the junctions and
    the top wiring of the drawn cell, and the wiring between the two plates
    counted in Cr. The plate takes the drawn cell's share of each switch's
    junctions, the diffusion it sits on. The greatest gain over the sign-off
    corners is taken, at the smallest Cr of each corner's capacitor end.
    """
    gains = []
    for corner in signoff_corners(spec):
        nodes = [row["cmref"] for row in rows if row["condition"] == corner.name]
        if not nodes:
            raise SizingError(f"common mode: no error row at {corner.name} for the plate gain")
        node = sum(nodes) / len(nodes)
        # switch_junction gives half of both terminals' junctions
        plate = 2.0 * REFRESH["junction"] * sum(
            switch_junction(tables, corner, cmfb.switch(kind), node)
            for kind in ("control", "reference")) + REFRESH["top"]
        gains.append(1.0 + plate / _refresh_capacitance(cmfb, unit, corner))
    return max(gains)


def _refresh_capacitance(cmfb, unit, corner):
    """Cr at a corner's capacitor end with the wiring between its plates."""
    return cmfb.cr_units * unit_capacitance(unit, corner.cap) + REFRESH["between"]


def clock_shift(spec, cmfb, unit):
    """Greatest output common-mode shift of the clock charge onto the top plate of Cr,
    V, with the corner. Each phase's clock and its complement move opposite charges
    onto the plate, and what is left moves with it between the two nodes."""
    shifts = []
    for corner in signoff_corners(spec):
        shifts.append((-corner.vdd * REFRESH["clock"] / _refresh_capacitance(cmfb, unit, corner),
                       corner.name))
    return max(shifts, key=lambda item: abs(item[0]))


def refuse_clock_shift(spec, cmfb, unit):
    shift, where = clock_shift(spec, cmfb, unit)
    if abs(shift) > CLOCK_SHIFT_LIMIT:
        raise SizingError(f"common mode: the clock charge onto the top plate of Cr "
                          f"({REFRESH['clock'] * 1e15:.3f} fF, {REFRESH['source']}) moves the "
                          f"output common mode by {shift * 1e3:.2f} mV at {where}, past "
                          f"{CLOCK_SHIFT_LIMIT * 1e3:g} mV")
    return shift, where


def lowest_vcmo(out_low, swing, down, residual):
    """Lowest output common mode, on the VCMO_STEP grid, that keeps the low swing end
    inside the window with the downward error and the residual."""
    edge = out_low + swing + down + residual
    return round(math.ceil(edge / VCMO_STEP - 1e-9) * VCMO_STEP, 6)


def window_rows(vcmo, swing, down, up, residual, out_low, out_high):
    """Both swing ends with the error against the output window."""
    return [("low swing end", vcmo - swing - down - residual, out_low, out_high),
            ("high swing end", vcmo + swing + up + residual, out_low, out_high)]


def refuse_window(rows):
    for name, value, low, high in rows:
        if value < low - WINDOW_TOLERANCE:
            raise SizingError(f"output window: the {name} with the common-mode error reaches "
                              f"{value:.4f} V, {(low - value) * 1e3:.1f} mV below the NMOS "
                              f"cascode edge at {low:.4f} V")
        if value > high + WINDOW_TOLERANCE:
            raise SizingError(f"output window: the {name} with the common-mode error reaches "
                              f"{value:.4f} V, {(value - high) * 1e3:.1f} mV above the PMOS "
                              f"cascode edge at {high:.4f} V")


# ==================================================================
# SC-CMFB switches
# ==================================================================
def switch_conditions(spec):
    """Every sign-off corner and the slow-and-cold crossing."""
    rows = list(signoff_corners(spec))
    if "ss" in spec.corners:
        rows.append(Corner("ss", f"ss at {spec.supply_min:.2f} V, {spec.temp_min:g} C",
                           spec.supply_min, spec.temp_min, "high"))
    return rows


def peak_resistance(tables, spec, switch, low, high):
    """Greatest on-resistance over a node range and every switch condition, and where."""
    steps = max(1, math.ceil((high - low) / 0.01))
    worst = None
    for corner in switch_conditions(spec):
        for index in range(steps + 1):
            node = low + (high - low) * index / steps
            resistance = switch_resistance(tables, corner, switch, node)
            if worst is None or resistance > worst[0]:
                worst = (resistance, corner.name, node)
    return worst


def size_switch(tables, spec, low, high, capacitor, share=CMFB_SWITCH_SHARE,
                what="cmfb switches"):
    """Fewest fingers whose peak on-resistance times the capacitor stays within
    the given share of the phase."""
    limit = share * integration_time(spec)
    for fingers in range(1, SWITCH_MAX_FINGERS + 1):
        switch = Switch(fingers)
        resistance, where, node = peak_resistance(tables, spec, switch, low, high)
        if resistance * capacitor <= limit:
            return switch, resistance, where, node
    raise SizingError(f"{what}: no transmission gate up to {SWITCH_MAX_FINGERS} fingers "
                      f"charges {capacitor * 1e15:.0f} fF within {limit * 1e9:.2f} ns over "
                      f"{low:.3f} to {high:.3f} V")


def input_range(spec):
    """Input pin voltages of full-scale input at both common-mode ends."""
    return (spec.input_cm_min - spec.reference / 2.0, spec.input_cm_max + spec.reference / 2.0)


def size_sampling_switch(tables, spec, capacitor, vcmi):
    """Fewest fingers of the phase-2 switches whose input and vcmi halves, in
    series with half the sampling capacitor, settle it to SAMPLING_FINENESS
    times finer than the settling row within the phase."""
    limit = integration_time(spec) / math.log(SAMPLING_FINENESS / spec.settling_error)
    low, high = input_range(spec)
    for fingers in range(1, SWITCH_MAX_FINGERS + 1):
        switch = Switch(fingers)
        pin, pin_where, pin_node = peak_resistance(tables, spec, switch, low, high)
        common, _, _ = peak_resistance(tables, spec, switch, vcmi, vcmi)
        tau = (pin + common) * capacitor
        if tau <= limit:
            return switch, {"fingers": fingers, "wn": switch.wn, "wp": switch.wp,
                            "range": [low, high], "peak_ohm": pin, "peak_at": pin_where,
                            "peak_node": pin_node, "vcmi_ohm": common, "tau_ns": tau * 1e9,
                            "limit_ns": limit * 1e9}
    raise SizingError(f"sampling switches: no transmission gate up to {SWITCH_MAX_FINGERS} "
                      f"fingers settles {capacitor * 1e15:.0f} fF within {limit * 1e9:.2f} ns")


def size_next_stage(tables, spec, low, high):
    """Load and reset switches of the next stage over the output range: each load
    switch charges its plate, and the reset switch the two plates in series."""
    rows = {}
    for kind, capacitor in (("load", spec.load_capacitance),
                            ("reset", spec.load_capacitance / 2.0)):
        switch, resistance, where, node = size_switch(tables, spec, low, high, capacitor,
                                                      NEXT_STAGE_SHARE, "next-stage switches")
        rows[kind] = {"fingers": switch.fingers, "wn": switch.wn, "wp": switch.wp,
                      "range": [low, high], "peak_ohm": resistance, "peak_at": where,
                      "peak_node": node, "tau_ns": resistance * capacitor * 1e9}
    return rows


def switch_ranges(spec, vcmo, rows, down, up, residual):
    """Node range of each switch kind."""
    swing = spec.output_swing / 2.0
    sigma = max(row["sigma"] for row in rows)
    control = [row["cmfb"] for row in rows]
    reference = [row["cmref"] for row in rows]
    return {
        "output":    (vcmo - swing - down - residual, vcmo + swing + up + residual),
        "vcmo":      (vcmo, vcmo),
        "control":   (min(control) - 3.0 * sigma, max(control) + 3.0 * sigma),
        "reference": (min(reference), max(reference)),
    }


def pair_tau_check(first, second, capacitor, phase):
    """Time constant of two switches in series charging a capacitor, against a tenth
    of the phase; returns the time constant and whether it holds."""
    tau = (first + second) * capacitor
    return tau, tau <= 2.0 * CMFB_SWITCH_SHARE * phase


# ==================================================================
# Capacitors, time constants and settle-in
# ==================================================================
def settle_in_cycles(rho, initial):
    """Cycles for the refresh to bring an initial error below SETTLE_IN_TOLERANCE."""
    if not 0.0 < rho < 1.0:
        raise SizingError(f"common mode: rho {rho!r} is not between 0 and 1")
    if initial <= SETTLE_IN_TOLERANCE:
        return 0
    return math.ceil(math.log(SETTLE_IN_TOLERANCE / initial) / math.log(rho) - 1e-9)


def time_constants(load, beta, gm_pair, gm_control, divider):
    """Common-mode and differential time constants of the phase-1 loop, s."""
    return load / (gm_control * divider), load / (beta * gm_pair)


def injected_charge(tables, corner, switch, node):
    """Channel charge of the larger half of a transmission gate at a node, as it
    leaves the channel when the gate opens (no cancellation between halves)."""
    charges = []
    for dev, width in (("nfet", switch.wn), ("pfet", switch.wp)):
        gate = corner.vdd - node if dev == "nfet" else node
        gate = min(2.0, max(0.0, gate))
        wf = 2.0 if dev == "nfet" else 4.0
        cgg = tables.value(corner.process, dev, "cgg_w", corner.temp, 0.15, wf, gate, 0.0)
        vth = tables.value(corner.process, dev, "vth", corner.temp, 0.15, wf, gate, 0.0)
        charges.append(width * cgg * max(0.0, gate - vth))
    return max(charges)


def cmfb_load(cmfb, unit_cap, tables, corner, vcmo):
    """Phase-1 load of the SC-CMFB on one output: Cc and Cr with their bottom plates
    and both terminals of the output-side switch."""
    plates = (cmfb.cc_units + cmfb.cr_units) * unit_cap * (1.0 + PLATES["bottom"])
    return plates + 2.0 * switch_junction(tables, corner, cmfb.switch("output"), vcmo)

