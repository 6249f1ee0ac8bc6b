# ------------------------------------------------------------------
# devices.py  OTA devices, operating points and the tolerance box
# ------------------------------------------------------------------
import math
from dataclasses import replace

from icefloe import ota
from icefloe.ota import Device
from icefloe.tables import TableError
from icefloe.sizing.commonmode import split_devices
from icefloe.sizing.corners import Corner
from icefloe.sizing.method import (BIAS_CURRENT, BIAS_TOP, DIODE_LENGTHS, DIODE_MAX_MULTIPLE,
                                   FINGER_WIDTHS, PAIR_DENSITY, PAIR_WF, PFET_MIN_L, ROLE_TARGETS,
                                   SAT_MARGIN, SOURCE_SHARE, SizingError, VDS_FLOOR, VSB_TOP)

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


def whole_multiple(current):
    return max(1, math.ceil(current / BIAS_CURRENT - 1e-9))


def _cascode_diode(tables, spec, role, cascode, drop, vsb):
    """Narrow, long diode whose gate voltage exceeds the cascode's by at least drop.

    It is one finger of the narrowest table width. The least current multiple,
    and then the shortest length, that give the drop are taken, because each
    multiple is one more reference current drawn from vdd.
    """
    cascode_vgs = ota.operating_point(tables, "tt", spec.temp_nominal, cascode)["vgs"]
    wf = FINGER_WIDTHS[0]
    for multiple in range(1, DIODE_MAX_MULTIPLE + 1):
        for l in DIODE_LENGTHS:
            if l < cascode.l:
                continue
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


def tail_multiple(current):
    """Tail current in reference units, rounded up to an even count, so that the half
    each sink carries is a whole multiple and the replica's feed can copy it exactly."""
    return 2 * max(1, math.ceil(current / (2.0 * BIAS_CURRENT) - 1e-9))


def build_devices(tables, spec, tail_current, pair_l, lengths, split=None):
    """Every OTA device for a tail current, pair length and load lengths; with a split,
    each sink is split and the replica and its feed are added."""
    devices = {}
    multiple = tail_multiple(tail_current)
    tail_current = multiple * BIAS_CURRENT

    # pair, an even finger count a device for the common-centroid row
    pair_fingers = 2 * math.ceil(tail_current / 2.0 / PAIR_DENSITY / PAIR_WF / 2.0)
    devices["pair"] = Device("pair", pair_l, PAIR_WF, pair_fingers, tail_current / 2.0, vds=0.8)

    # Mirrored pfets. The tail repeats its diode's fingers a whole number of times.
    # Each top source takes the fewest of its diode's fingers that carry the source
    # share, so that the replica's feed, on the same diode, can copy the sink
    # current at scales other than a whole microampere.
    for role, diode in (("tail", "tail_diode"), ("source", "source_diode")):
        gm_id, l, wf = ROLE_TARGETS[role]
        l = lengths.get(role, l)
        target = _density_at_gm_id(tables, spec, "pfet", gm_id, l, wf, 0.4)
        wf, fingers = _diode_fingers(target)
        devices[diode] = Device(diode, l, wf, fingers, BIAS_CURRENT, vds=1.1)
        if role == "tail":
            count = fingers * multiple
        else:
            count = max(1, math.ceil(SOURCE_SHARE * tail_current * fingers / BIAS_CURRENT
                                     - 1e-9))
        devices[role] = Device(role, l, wf, count, count * BIAS_CURRENT / fingers, vds=0.4)
    source_current = devices["source"].current
    sink_current = source_current + tail_current / 2.0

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

    if split is not None:
        devices = split_devices(devices, split)

    # cascode gate diodes: each raises its gate by the saturation voltage
    # of the device below the cascode, plus the margin
    sink = max(_typical(tables, spec, devices[role])["vdsat"] for role in ota.SINK_PARTS
               if role in devices)
    source = _typical(tables, spec, devices["source"])
    box_high = 1.0 + spec.tol_overdrive
    fold = sink * box_high + SAT_MARGIN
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


def gain_least(tables, spec, corner, devices, vx_ends, vcmo):
    """Least DC gain over both ends of V_X and the output at zero and at both swing ends."""
    swing = spec.output_swing / 2.0
    gains = []
    for vx in vx_ends:
        for offset in (0.0, swing):
            side_a = biased_points(tables, corner, devices, vx, vcmo + offset)
            side_b = side_a if offset == 0.0 else biased_points(tables, corner, devices, vx,
                                                                vcmo - offset)
            gains.append(ota.dc_gain(side_a, side_b))
    return min(gains)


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


def process_points(tables, spec, devices):
    """Operating points at every process and temperature at the lowest supply."""
    rows = []
    for process in spec.corners:
        for temp in (spec.temp_min, spec.temp_nominal, spec.temp_max):
            corner = Corner(process, f"{process} at {temp:g} C", spec.supply_min, temp, "nominal")
            rows.append((corner, corner_points(tables, corner, devices)))
    return rows


def output_window(tables, spec, devices):
    """Output range in which both cascodes stay saturated, common to the tolerance box
    and to every process and temperature at the lowest supply."""
    _, _, low, high = box_ranges(spec, typical_points(tables, spec, devices))
    for _, points in process_points(tables, spec, devices):
        vgs = {role: point["vgs"] for role, point in points.items()}
        saturation = {role: point["vdsat"] for role, point in points.items()}
        edge_low, edge_high = ota.output_range(vgs, saturation, spec.supply_min)
        low, high = max(low, edge_low), min(high, edge_high)
    return low, high
