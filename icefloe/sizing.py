# ------------------------------------------------------------------
# sizing.py  capacitors, current and devices of both integrators
# ------------------------------------------------------------------
import math
from dataclasses import dataclass, field, replace
from typing import NamedTuple

from icefloe import grid, integrator, ota
from icefloe.integrator import IntegratorError
from icefloe.ota import Device, OtaError
from icefloe.tables import TableError

GENERATOR = "icefloe.sizing"
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# ==================================================================
# Method
# ==================================================================
# input pair, sized at a fixed current density (not gm/ID, which 125 C caps)
PAIR_DENSITY = 100e-9          # A/um
PAIR_WF      = 4.0             # um
PFET_MIN_L   = 0.25            # um, where the tolerance box encloses pfet_01v8

# the pair grows in length until its 1/f and offset parts fit
PAIR_L_STEP   = 0.05           # um
PAIR_L_GROWTH = 1.1
PAIR_L_MAX    = 8.0            # um

# every bias branch carries the reference current
BIAS_CURRENT = 1e-6            # A

# folding branch: each top source carries this share of I_SS, so a fully
# steered pair still leaves (share - 1/2) I_SS in the starved branch
SOURCE_SHARE = 0.6

# role, gm/ID at tt and nominal temperature, length (None: from offset), finger width
ROLE_TARGETS = {
    "tail":   (16.0, 1.0,  4.0),
    "source": (14.0, None, 4.0),
    "sink":   (8.0,  None, 4.0),
    "ncas":   (14.0, 2.0,  4.0),
    "pcas":   (17.0, 0.5,  4.0),
    "mirror": (22.0, 1.0,  1.0),
}
LOAD_LENGTHS  = (0.5, 0.75, 1.0, 1.5, 2.0, 4.0, 8.0)
FINGER_WIDTHS = grid.WF_UM

# cascode gate diodes: one narrow finger, a whole multiple of the reference
DIODE_LENGTHS      = LOAD_LENGTHS
DIODE_MAX_MULTIPLE = 4

# designed VDS above the box's highest saturation voltage
SAT_MARGIN = 0.05              # V

# noise: 1/f share of the pair, and the part of the target the sizing spends
FLICKER_SHARE = 0.45           # of the target: 9 uV rms of 20 uV
NOISE_SHARE   = 0.8

# offset target, below the 2 mV row because a 40-sample sigma carries 11 %
OFFSET_TARGET = 1.7e-3         # V
OFFSET_SHARES = {"pair": 0.6, "source": 0.25, "sink": 0.15}

# settling: time constants beyond ln(Vov/(beta eps V_o,step)), and the switch pole
SETTLE_MARGIN = 0.5
SWITCH_SHARE  = 0.1            # switch tau over OTA tau, at the worst corner
NON_OVERLAP   = 2e-9           # s, at each phase edge

# switched-node window
WINDOW_TOP        = 0.5        # V, below the transmission-gate dead band
WINDOW_BOTTOM     = -0.2       # V
LEAK_SHARE        = 1e-4       # of the largest step's charge, per phase
WINDOW_TOLERANCE  = 1e-3       # V
# Pins driven from outside (reference, input, vcmi) stay at or above ground,
# because their buffers run from the same single supply.
DRIVEN_FLOOR      = 0.0        # V
SOLVE_STEP        = 0.005      # V

# coefficient: systematic error allowed from whole unit counts
COEFFICIENT_BUDGET = 0.02

# cap_mim_m3_1: area density of the kit's nominal, low and high corners
# (sw_cap_mim_ca) and the widening of W and L (sw_cap_mim_dw)
MIM_DENSITY = {"nominal": 2.00e-15, "low": 1.78e-15, "high": 2.23e-15}   # F/um2
MIM_WIDEN   = 0.15             # um
# plate parasitics, bottom (met3) from a probe extraction of the plan, top a
# quarter of it as in Section IV.A of the charge-pump paper
MIM_BOTTOM = 0.07
MIM_TOP    = MIM_BOTTOM / 4.0

# SC-CMFB sensing and refresh capacitors, units per side, on the outputs in phase 1
CMFB_UNITS = 2

# transmission gates: nfet and pfet fingers of these widths, at L = 0.15 um
SWITCH_WF   = {"nfet": 2.0, "pfet": 4.0}
SWITCH_MAX_FINGERS = 64

# sign-off corners: process, supply and temperature ends, capacitor corner
SIGNOFF = {
    "tt": ("nominal", "nominal", "nominal"),
    "ss": ("min",     "max",     "high"),
    "ff": ("max",     "min",     "low"),
    "sf": ("min",     "min",     "high"),
    "fs": ("max",     "max",     "low"),
}
CORNER_NAMES = {"tt": "tt", "ss": "ss_1v62_125c", "ff": "ff_1v98_m40c",
                "sf": "sf_1v62_m40c", "fs": "fs_1v98_125c"}

ITERATIONS = 30

# table range of the drain and body bias in a lookup
VDS_FLOOR = 0.05               # V
BIAS_TOP  = grid.BIAS_TOP      # V
VSB_TOP   = grid.VSB[-1]       # V


class SizingError(ValueError):
    """A specification that cannot be sized, with the failing constraint named."""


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


# ==================================================================
# Devices
# ==================================================================
def _typical(tables, spec, device):
    return ota.operating_point(tables, "tt", spec.temp_nominal, device)


def _density_at_gm_id(tables, spec, dev, gm_id, l, wf, vds):
    return tables.at_gm_id("tt", dev, "id_w", spec.temp_nominal, l, wf, gm_id, vds)


def _diode_fingers(target_density):
    """Finger width and count of a 1 uA diode whose density lies nearest the target, in log.
    Of two equal choices the wider finger is taken, which needs fewer fingers."""
    best = None
    for wf in sorted(FINGER_WIDTHS, reverse=True):
        for fingers in range(1, 65):
            density = BIAS_CURRENT / (fingers * wf)
            distance = abs(math.log(density / target_density))
            if best is None or distance < best[0] - 1e-12:
                best = (distance, wf, fingers)
    return best[1], best[2]


def _whole_multiple(current):
    return max(1, math.ceil(current / BIAS_CURRENT - 1e-9))


def _cascode_diode(tables, spec, role, cascode, drop, vsb):
    """Narrow, long diode whose gate voltage exceeds the cascode's by at least drop.

    It is one finger of the narrowest table width. The shortest length, and
    then the least current multiple, that give the drop are taken, so its
    threshold stays near the cascode's.
    """
    cascode_vgs = ota.operating_point(tables, "tt", spec.temp_nominal, cascode)["vgs"]
    wf = FINGER_WIDTHS[0]
    for l in DIODE_LENGTHS:
        if l < cascode.l:
            continue
        for multiple in range(1, DIODE_MAX_MULTIPLE + 1):
            trial = Device(role, l, wf, 1, multiple * BIAS_CURRENT, vds=1.0, vsb=vsb)
            try:
                vgs = ota.operating_point(tables, "tt", spec.temp_nominal, trial, vds=1.0)["vgs"]
            except TableError:
                continue
            if vgs - cascode_vgs >= drop:
                trial.vds = vgs
                return trial, multiple
    raise SizingError(f"bias: no {role} of one {wf} um finger up to {DIODE_MAX_MULTIPLE} uA "
                      f"raises the cascode gate by {drop:.3f} V")


def build_devices(tables, spec, tail_current, pair_l, lengths):
    """Every OTA device for a tail current, pair length and load lengths."""
    devices = {}
    multiple = _whole_multiple(tail_current)
    tail_current = multiple * BIAS_CURRENT
    source_current = _whole_multiple(SOURCE_SHARE * tail_current) * BIAS_CURRENT
    sink_current = source_current + tail_current / 2.0

    # pair, an even finger count a device for the common-centroid row
    pair_fingers = 2 * math.ceil(tail_current / 2.0 / PAIR_DENSITY / PAIR_WF / 2.0)
    devices["pair"] = Device("pair", pair_l, PAIR_WF, pair_fingers, tail_current / 2.0, vds=0.8)

    # mirrored pfets: tail and top sources repeat their diode's fingers
    for role, diode, current in (("tail", "tail_diode", tail_current),
                                 ("source", "source_diode", source_current)):
        gm_id, l, wf = ROLE_TARGETS[role]
        l = lengths.get(role, l)
        target = _density_at_gm_id(tables, spec, "pfet", gm_id, l, wf, 0.4)
        wf, fingers = _diode_fingers(target)
        devices[diode] = Device(diode, l, wf, fingers, BIAS_CURRENT, vds=1.1)
        devices[role] = Device(role, l, wf, fingers * _whole_multiple(current), current, vds=0.4)

    # sinks, gate driven by the common-mode loop
    gm_id, _, wf = ROLE_TARGETS["sink"]
    l = lengths["sink"]
    density = _density_at_gm_id(tables, spec, "nfet", gm_id, l, wf, 0.3)
    devices["sink"] = Device("sink", l, wf, max(2, math.ceil(sink_current / density / wf)),
                             sink_current, vds=0.3)

    # cascodes
    for role in ("ncas", "pcas"):
        gm_id, l, wf = ROLE_TARGETS[role]
        density = _density_at_gm_id(tables, spec, ota.TYPES[role], gm_id, l, wf, 0.5)
        devices[role] = Device(role, l, wf, max(1, math.ceil(source_current / density / wf)),
                               source_current, vds=0.5)

    # reference diode and the mirrors that feed the pfet diodes
    gm_id, l, wf = ROLE_TARGETS["mirror"]
    target = _density_at_gm_id(tables, spec, "nfet", gm_id, l, wf, 0.3)
    wf, fingers = _diode_fingers(target)
    devices["ref"] = Device("ref", l, wf, fingers, BIAS_CURRENT, vds=0.55)
    for role in ("mirror_tail", "mirror_source"):
        devices[role] = Device(role, l, wf, fingers, BIAS_CURRENT, vds=0.3)

    # cascode gate diodes: each raises its gate by the saturation voltage
    # of the device below the cascode, plus the margin
    sink = _typical(tables, spec, devices["sink"])
    source = _typical(tables, spec, devices["source"])
    box_high = 1.0 + spec.tol_overdrive
    fold = sink["vdsat"] * box_high + SAT_MARGIN
    source_drop = source["vdsat"] * box_high + SAT_MARGIN
    devices["ncas"].vsb = min(0.6, fold)
    devices["pcas"].vsb = min(0.6, source_drop)
    devices["ncas_diode"], multiple = _cascode_diode(tables, spec, "ncas_diode", devices["ncas"],
                                                     fold, 0.0)
    feed = devices["source_diode"]
    devices["ncas_feed"] = Device("ncas_feed", feed.l, feed.wf, feed.fingers * multiple,
                                  multiple * BIAS_CURRENT, vds=0.6)
    devices["pcas_diode"], multiple = _cascode_diode(tables, spec, "pcas_diode", devices["pcas"],
                                                     source_drop, 0.0)
    devices["mirror_pcas"] = Device("mirror_pcas", l, wf, fingers * multiple,
                                    multiple * BIAS_CURRENT, vds=0.3)

    # the tolerance box holds pfet_01v8 only from PFET_MIN_L up
    for role, device in devices.items():
        if device.dev == "pfet" and device.l < PFET_MIN_L:
            raise SizingError(f"devices: {role} is a pfet at L = {device.l:g} um, below "
                              f"{PFET_MIN_L:g} um where the tolerance box holds")
    return devices


def typical_points(tables, spec, devices):
    return {role: _typical(tables, spec, device) for role, device in devices.items()}


def corner_points(tables, corner, devices):
    return {role: ota.operating_point(tables, corner.process, corner.temp, device)
            for role, device in devices.items()}


def biased_points(tables, corner, devices, vx, vout, passes=2):
    """Operating points with each drain at the voltage the bias structure gives it.

    The first lookup takes every device at its design VDS. Its VGS values set
    the node voltages, and the lookup is repeated with the VDS and body bias
    found there.
    """
    points = corner_points(tables, corner, devices)
    for _ in range(passes):
        vgs = {role: point["vgs"] for role, point in points.items()}
        vds = ota.drain_voltages(vgs, corner.vdd, vx, vout)
        fold = vgs["ncas_diode"] - vgs["ncas"]
        body = {"ncas": fold, "pcas": vds["source"]}
        placed = {role: replace(device, vds=min(BIAS_TOP, max(VDS_FLOOR, vds[role])),
                                vsb=min(VSB_TOP, max(0.0, body.get(role, device.vsb))))
                  for role, device in devices.items()}
        points = corner_points(tables, corner, placed)
    return points


def box_check(spec, typical, vx_ends, out_ends):
    """Saturation margins at the four corners of the tolerance box at the lowest supply."""
    rows = []
    for sign_threshold, sign_overdrive in ota.BOX_SIGNS:
        vgs, saturation = ota.box_point(typical, spec.tol_threshold, spec.tol_overdrive,
                                        sign_threshold, sign_overdrive)
        for vx in vx_ends:
            for vout in out_ends:
                for role, margin in ota.margins(vgs, saturation, spec.supply_min, vx,
                                                vout).items():
                    rows.append({"threshold": sign_threshold, "overdrive": sign_overdrive,
                                 "vx": vx, "vout": vout, "role": role, "margin": margin})
    return rows


def box_ranges(spec, typical):
    """V_X and output ranges common to every corner of the box at the lowest supply."""
    x_low, x_high, out_low, out_high = -math.inf, math.inf, -math.inf, math.inf
    for signs in ota.BOX_SIGNS:
        vgs, saturation = ota.box_point(typical, spec.tol_threshold, spec.tol_overdrive, *signs)
        low, high = ota.input_range(vgs, saturation, spec.supply_min)
        x_low, x_high = max(x_low, low), min(x_high, high)
        low, high = ota.output_range(vgs, saturation, spec.supply_min)
        out_low, out_high = max(out_low, low), min(out_high, high)
    return x_low, x_high, out_low, out_high


# ==================================================================
# Noise
# ==================================================================
def _noise_vds(device):
    return min(0.9, max(0.3, device.vds))


def drain_noise(tables, corner_process, temp, devices, points, freq):
    """Drain-current noise density of pair, source and sink, A2/Hz each."""
    densities = {}
    for role in ("pair", "source", "sink"):
        device = devices[role]
        densities[role] = device.w * tables.noise_density(
            corner_process, device.dev, temp, device.l, device.wf, points[role]["vgs"],
            _noise_vds(device), freq)
    return densities


def ota_noise(tables, process, temp, devices, points):
    """Input-referred differential OTA noise: white density times gm, and the 1/f
    coefficient of each of pair, source and sink (V2 at 1 Hz)."""
    white = drain_noise(tables, process, temp, devices, points, 1e6)
    low = drain_noise(tables, process, temp, devices, points, 1.0)
    gm = points["pair"]["gm"]
    white_times_gm = 2.0 * sum(white.values()) / gm
    flicker = {role: 2.0 * max(0.0, low[role] - white[role]) / gm ** 2 for role in low}
    return white_times_gm, flicker


def flicker_inband(spec, flicker, referral):
    """1/f noise in band, referred to the integrator input, V rms."""
    band = math.log(spec.noise_band_high / spec.noise_band_low)
    return referral * math.sqrt(flicker * band)


def thermal_inband(spec, temp, cs, shunt, signal, white_times_gm, beta, cload):
    """kT/C of both phases and the sampled OTA noise, in band, referred to the input, V rms.

    The OTA noise left on the virtual ground at the end of phase 1 moves the
    charge shunt x v_n into Ci, while a volt of input moves signal coulombs
    (Cs/2 for the CP, Cs for the conventional), so it is referred to the
    input by shunt/signal.
    """
    kt = thermal_voltage(temp)
    switches = 4.0 * kt / cs
    amplifier = (shunt / signal) ** 2 * white_times_gm * beta / (4.0 * cload)
    return math.sqrt((switches + amplifier) / spec.osr)


# ==================================================================
# Integration-phase network of either integrator
# ==================================================================
@dataclass
class Network:
    kind:      str
    cs:        float
    ci:        float
    cload:     float
    beta:      float
    shunt:     float
    cp_top:    float
    cp_bottom: float
    series_c:  float
    resistance: float
    parts:     dict = field(default_factory=dict)


def network(kind, tables, spec, corner, units, unit, switch, cs2_bottom_at_series, cx_gate,
            out_junction, vx, vref_cm):
    """C_L, beta and the phase-1 switch path of one integrator at one corner."""
    cap = unit_capacitance(unit, corner.cap)
    cs = 2 * units["cs_half"] * cap if kind == "cp" else units["cs"] * cap
    ci = units["ci"] * cap
    pin = vref_cm + spec.reference
    # at V_X: the X switch's two terminals and the vcmi switch of the sampling plate
    x_junction = 3.0 * switch_junction(tables, corner, switch, vx)

    # virtual ground: pair gate, Ci top plate, the sampling plate and its switch
    if kind == "cp":
        facing_x = MIM_TOP if cs2_bottom_at_series else MIM_BOTTOM
        facing_series = MIM_BOTTOM if cs2_bottom_at_series else MIM_TOP
        series_node = 0.5 * (pin + vx)
        # each half of the series node holds two switch terminals
        cp_top = MIM_TOP * cs / 2.0 + 2.0 * switch_junction(tables, corner, switch, series_node)
        cp_bottom = facing_series * cs / 2.0 + 2.0 * switch_junction(tables, corner, switch,
                                                                     series_node)
        plate_x = facing_x * cs / 2.0
        resistance = (switch_resistance(tables, corner, switch, pin)
                      + switch_resistance(tables, corner, switch, series_node)
                      + switch_resistance(tables, corner, switch, vx))
        series_c = integrator.series(cs / 2.0, cs / 2.0)
    else:
        cp_top = cp_bottom = 0.0
        plate_x = MIM_TOP * cs
        resistance = (switch_resistance(tables, corner, switch, vref_cm + spec.reference / 2.0)
                      + switch_resistance(tables, corner, switch, vx))
        series_c = cs
    shunt_extra = cx_gate + MIM_TOP * ci + plate_x + x_junction

    # outputs: next-stage load, CMFB, Ci bottom plate, load and CMFB switches, OTA drains
    parts = {
        "next stage":      spec.load_capacitance,
        "cmfb":            CMFB_UNITS * cap * (1.0 + MIM_BOTTOM),
        "ci bottom plate": MIM_BOTTOM * ci,
        "switches":        2.0 * switch_junction(tables, corner, switch, 0.8),
        "ota drains":      out_junction,
    }
    outside = sum(parts.values())
    beta = integrator.feedback_factor(kind, ci, cs, shunt_extra, cp_top + cp_bottom)
    cload = integrator.load_capacitance(kind, ci, cs, outside, shunt_extra, cp_top + cp_bottom)
    shunt = integrator.input_capacitance(kind, cs, cp_top + cp_bottom) + shunt_extra
    return Network(kind, cs, ci, cload, beta, shunt, cp_top, cp_bottom, series_c, resistance,
                   parts)


def signal_capacitance(net):
    """Charge moved into Ci per volt of differential input, per side."""
    return net.cs / 2.0 if net.kind == "cp" else net.cs


def next_stage_charge(spec):
    """Charge the next-stage load takes a side when it meets the largest output."""
    return spec.load_capacitance * spec.output_swing / 2.0


def required_current(spec, net, vov):
    """I_SS of the optimum split, with the switch pole and the next-stage charge."""
    t_int = integration_time(spec)
    v_step = spec.coefficient * spec.largest_step
    count = integrator.settling_count(vov, net.beta, spec.settling_error, v_step, SETTLE_MARGIN)
    kz = integrator.zero_factor(net.ci, net.beta, net.cload)
    tau_switch = net.resistance * net.series_c
    # the tail current moves both sides' charge, as it slews each side at I_SS/2
    load_charge = 2.0 * next_stage_charge(spec)
    split = integrator.optimum_split(
        lambda t_lin: integrator.linear_current_with_pole(count, vov, net.cload, net.beta, t_lin,
                                                          tau_switch),
        lambda t_sr: integrator.slewing_current(kz, v_step, vov, net.cload, net.beta, t_sr,
                                                load_charge),
        t_int)
    return split, count, kz, tau_switch


def settling_prediction(spec, net, vov, current):
    """Settling error at the end of phase 1 for a given I_SS, as a fraction of the step."""
    t_int = integration_time(spec)
    v_step = spec.coefficient * spec.largest_step
    kz = integrator.zero_factor(net.ci, net.beta, net.cload)
    charge = (max(0.0, net.cload * (kz * v_step - vov / net.beta))
              + 2.0 * next_stage_charge(spec))
    t_sr = charge / current
    t_lin = t_int - t_sr
    if t_lin <= 0.0:
        return 1.0
    tau = net.cload * vov / (net.beta * current)
    start = vov / net.beta
    return start * integrator.two_pole_error(t_lin, tau, net.resistance * net.series_c) / v_step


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
    return network(kind, tables, spec, corner, units, unit, state.switch, cs2_bottom, cx_gate,
                   out_junction, vx, state.vref_cm)


def overdrive(device, point):
    """Vov = 2 ID/gm of the input pair, as the settling equations use it."""
    return 2.0 * device.current / point["gm"]


def _pair_and_loads(tables, corner, devices):
    return {role: ota.operating_point(tables, corner.process, corner.temp, devices[role])
            for role in ("pair", "source", "sink")}


def _offset_parts(tables, spec, devices, corners):
    """Worst offset sigma over the corners, with each role's part at that corner."""
    candidates = []
    for corner in corners:
        points = _pair_and_loads(tables, corner, devices)
        sigma, parts = ota.offset_sigma(devices, points, spec.nfet, spec.pfet)
        candidates.append((sigma, parts, corner))
    return max(candidates, key=lambda candidate: candidate[0])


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


def _size_once(tables, spec, unit, cs2_bottom, log):
    """Fixed-point sizing of the CP integrator for one orientation of Cs2."""
    corners = signoff_corners(spec)
    hot = _hot_corners(spec)
    budget = NOISE_SHARE * spec.noise_target
    state = State(tail=10e-6, pair_l=PFET_MIN_L, lengths={"source": 0.5, "sink": 0.5},
                  switch=Switch(1), cs_half=4, ci=8, vref_cm=0.25, vcmi=0.15)
    tt = corners[[corner.process for corner in corners].index("tt")] \
        if "tt" in spec.corners else corners[0]

    for iteration in range(ITERATIONS):
        before = (state.tail, state.pair_l, dict(state.lengths), state.switch, state.cs_half,
                  state.ci, state.vref_cm, state.vcmi)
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
        state.tail = _whole_multiple(required) * BIAS_CURRENT
        if max(ratios.values()) > SWITCH_SHARE:
            state.switch = Switch(state.switch.fingers + 1)
            if state.switch.fingers > SWITCH_MAX_FINGERS:
                raise SizingError("switches: no transmission gate up to "
                                  f"{SWITCH_MAX_FINGERS} fingers keeps the switch pole below "
                                  f"{SWITCH_SHARE:g} of the OTA's")

        after = (state.tail, state.pair_l, dict(state.lengths), state.switch, state.cs_half,
                 state.ci, state.vref_cm, state.vcmi)
        log.append({"iteration": iteration, "tail_ua": state.tail * 1e6, "pair_l": state.pair_l,
                    "cs_half": state.cs_half, "ci": state.ci,
                    "switch_fingers": state.switch.fingers})
        if after == before:
            return state, devices, currents
    raise SizingError(f"sizing does not settle in {ITERATIONS} iterations")


# ==================================================================
# Conventional integrator for the same specification
# ==================================================================
def _size_conventional(tables, spec, unit, state, devices):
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
        required = _whole_multiple(required) * BIAS_CURRENT
        if required == tail:
            return tail, currents, units
        tail = required
    raise SizingError(f"conventional sizing does not settle in {ITERATIONS} iterations")


# ==================================================================
# Checks and predictions
# ==================================================================
def saturation_rows(tables, spec, state, devices, vcmo):
    """Tolerance-box rows and process-corner rows at the lowest supply."""
    swing = spec.output_swing / 2.0
    vx_ends = _vx_ends(spec, state)
    out_ends = (vcmo - swing, vcmo + swing)
    typical = typical_points(tables, spec, devices)
    rows = box_check(spec, typical, vx_ends, out_ends)
    for process in spec.corners:
        for temp in (spec.temp_min, spec.temp_nominal, spec.temp_max):
            corner = Corner(process, f"{process} at {temp:g} C", spec.supply_min, temp, "nominal")
            points = corner_points(tables, corner, devices)
            vgs = {role: point["vgs"] for role, point in points.items()}
            saturation = {role: point["vdsat"] for role, point in points.items()}
            for vx in vx_ends:
                for vout in out_ends:
                    for role, margin in ota.margins(vgs, saturation, spec.supply_min, vx,
                                                    vout).items():
                        rows.append({"corner": process, "temp": temp, "vx": vx, "vout": vout,
                                     "role": role, "margin": margin})
    return rows


def corner_margins(spec, state, rows):
    """Least VDS - Vdsat of every role at each sign-off corner's process and
    temperature, the lowest supply, both ends of V_X and both swing ends."""
    ends = _vx_ends(spec, state)
    least = {}
    for corner in signoff_corners(spec):
        picked = [row for row in rows if row.get("corner") == corner.process
                  and row["temp"] == corner.temp and row["vx"] in ends]
        if not picked:
            raise SizingError(f"saturation: no row at {corner.name}")
        roles = least.setdefault(corner.name, {})
        for row in picked:
            roles[row["role"]] = min(roles.get(row["role"], math.inf), row["margin"])
    return least


def output_common_mode(spec, typical):
    _, _, low, high = box_ranges(spec, typical)
    swing = spec.output_swing / 2.0
    if high - low < 2.0 * swing:
        raise SizingError(f"output swing: the cascodes stay saturated only from {low:.3f} to "
                          f"{high:.3f} V in the tolerance box, less than +/-{swing:.3f} V")
    return round(0.5 * (low + high), 2)


def dc_gain_least(tables, spec, corner, state, devices, vcmo):
    """Least DC gain over both ends of V_X and the output at zero and at both swing ends."""
    swing = spec.output_swing / 2.0
    gains = []
    for vx in _vx_ends(spec, state):
        for offset in (0.0, swing):
            side_a = biased_points(tables, corner, devices, vx, vcmo + offset)
            side_b = side_a if offset == 0.0 else biased_points(tables, corner, devices, vx,
                                                                vcmo - offset)
            gains.append(ota.dc_gain(side_a, side_b))
    return min(gains)


def predictions(tables, spec, unit, state, devices, cs2_bottom, vcmo):
    """Every predicted figure at every sign-off corner."""
    rows = {}
    for corner in signoff_corners(spec):
        points = corner_points(tables, corner, devices)
        net = _networks("cp", tables, spec, corner, state, unit, devices, points, cs2_bottom)
        vov = overdrive(devices["pair"], points["pair"])
        gain = dc_gain_least(tables, spec, corner, state, devices, vcmo)
        terms = integrator.finite_gain("cp", spec.coefficient, gain)
        epsilon_1, epsilon_2 = integrator.coefficient_errors(net.cs, net.cp_top, net.cp_bottom)
        coefficient = state.cs_half * (1.0 - epsilon_1) / state.ci * terms.alpha
        sigma, _ = ota.offset_sigma(devices, points, spec.nfet, spec.pfet)
        white_times_gm, flicker = ota_noise(tables, corner.process, corner.temp, devices, points)
        thermal = thermal_inband(spec, corner.temp, net.cs, net.shunt, signal_capacitance(net),
                                 white_times_gm, net.beta, net.cload)
        referral = terms.offset_gain / (spec.coefficient * terms.alpha)
        low_noise = flicker_inband(spec, sum(flicker.values()), referral)
        split, count, kz, tau_switch = required_current(spec, net, vov)
        rows[corner.name] = {
            "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "cap_corner": corner.cap,
            "cs_pf": net.cs * 1e12, "ci_pf": net.ci * 1e12,
            "load_pf": net.cload * 1e12, "beta": net.beta, "kz": kz,
            "vov_mv": vov * 1e3, "gm_id": points["pair"]["gm"] / devices["pair"].current,
            "count": count, "switch_ohm": net.resistance, "switch_tau_ns": tau_switch * 1e9,
            "required_ua": split.current * 1e6, "slewing_fraction": split.fraction,
            "settling_error_pct": 100.0 * settling_prediction(spec, net, vov, state.tail),
            "dc_gain_db": 20.0 * math.log10(gain),
            "coefficient_ratio": coefficient / spec.coefficient,
            "epsilon_1": epsilon_1, "epsilon_2": epsilon_2,
            "offset_sigma_mv": sigma * 1e3,
            "noise_thermal_uvrms": thermal * 1e6, "noise_flicker_uvrms": low_noise * 1e6,
            "noise_uvrms": math.hypot(thermal, low_noise) * 1e6,
            "load_parts_pf": {name: value * 1e12 for name, value in net.parts.items()},
        }
    return rows


def supply_current(devices):
    """DC current from vdd: tail, both top sources and the pfet bias branches."""
    return (devices["tail"].current + 2.0 * devices["source"].current
            + sum(devices[role].current for role in ("tail_diode", "source_diode",
                                                      "pcas_diode", "ncas_feed")))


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
        state, devices, currents = _size_once(tables, spec, unit, cs2_bottom, log)
        options[cs2_bottom] = (state, devices, currents, log)
    cs2_bottom = min(options, key=lambda key: (options[key][0].tail, options[key][0].cs_half,
                                               not key))
    state, devices, currents, log = options[cs2_bottom]

    typical = typical_points(tables, spec, devices)
    vcmo = output_common_mode(spec, typical)
    rows = saturation_rows(tables, spec, state, devices, vcmo)
    failing = [row for row in rows if row["margin"] < 0.0]
    if failing:
        worst = min(failing, key=lambda row: row["margin"])
        where = (f"box threshold {worst['threshold']:+d}, overdrive {worst['overdrive']:+d}"
                 if "threshold" in worst else f"{worst['corner']} at {worst['temp']:g} C")
        raise SizingError(f"saturation: {worst['role']} leaves saturation by "
                          f"{-worst['margin'] * 1e3:.1f} mV at {where}, V_X {worst['vx']:.3f} V, "
                          f"output {worst['vout']:.3f} V, {spec.supply_min:.2f} V")

    conv_tail, conv_currents, conv_units = _size_conventional(tables, spec, unit, state, devices)
    predicted = predictions(tables, spec, unit, state, devices, cs2_bottom, vcmo)
    floor = window_floor(tables, spec, state.switch, 2 * state.cs_half * unit_capacitance(unit))
    x_low, x_high, out_low, out_high = box_ranges(spec, typical)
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
        "predictions": predicted, "supply": supply_current(devices),
    }
