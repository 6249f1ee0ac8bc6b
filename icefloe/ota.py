# ------------------------------------------------------------------
# ota.py  folded-cascode OTA devices, bias and headroom
# ------------------------------------------------------------------
import functools
import math
from dataclasses import dataclass

from icefloe import mismatch

# ==================================================================
# Roles
# ==================================================================
# PMOS-input folded cascode. Every bias branch carries the 1 uA reference
# current, and every mirrored device repeats the fingers of its diode, so its
# current is a whole multiple of the reference. The two cascode gate diodes
# are narrow and long and may carry a multiple of the reference, so that
# their gate voltage exceeds the cascode's by the drain voltage of the device
# below it.
#
# Each sink is split into a long fixed part on cmref and a controlled part on
# the common-mode control node cmfb. cmref is the gate of a diode-connected
# replica of both parts, scaled down in width and fed a scaled copy of the
# sink current from vbp1, so the loop settles with cmfb near cmref.

# gate net of each role
GATES = {"tail": "vbp0", "pair": "input", "sink": "cmref", "sink_control": "cmfb",
         "ncas": "vbn2", "pcas": "vbp2", "source": "vbp1", "ref": "vbn1",
         "mirror_tail": "vbn1", "mirror_source": "vbn1", "mirror_pcas": "vbn1",
         "tail_diode": "vbp0", "source_diode": "vbp1", "pcas_diode": "vbp2", "ncas_feed": "vbp1",
         "ncas_diode": "vbn2", "replica_fixed": "cmref", "replica_control": "cmref",
         "replica_feed": "vbp1"}

# the input pair sits in its own well, tied to its common source; every
# other body is on its rail
SOURCE_BODY = ("pair",)

# instance counts of each role
COUNTS = {"tail": 1, "pair": 2, "sink": 2, "sink_control": 2, "ncas": 2, "pcas": 2, "source": 2,
          "ref": 1, "mirror_tail": 1, "mirror_source": 1, "mirror_pcas": 1,
          "tail_diode": 1, "source_diode": 1, "pcas_diode": 1, "ncas_feed": 1, "ncas_diode": 1,
          "replica_fixed": 1, "replica_control": 1, "replica_feed": 1}
TYPES = {"tail": "pfet", "pair": "pfet", "sink": "nfet", "sink_control": "nfet", "ncas": "nfet",
         "pcas": "pfet", "source": "pfet", "ref": "nfet", "mirror_tail": "nfet",
         "mirror_source": "nfet", "mirror_pcas": "nfet", "tail_diode": "pfet",
         "source_diode": "pfet", "pcas_diode": "pfet", "ncas_feed": "pfet", "ncas_diode": "nfet",
         "replica_fixed": "nfet", "replica_control": "nfet", "replica_feed": "pfet"}
DIODES = ("ref", "tail_diode", "source_diode", "pcas_diode", "ncas_diode", "replica_fixed",
          "replica_control")

# the two halves of each sink
SINK_PARTS = ("sink", "sink_control")


def body(role):
    """Body of a role: its own source, or the rail of its type."""
    if role in SOURCE_BODY:
        return "source"
    return "vdd" if TYPES[role] == "pfet" else "vss"

# matched pairs whose threshold mismatch reaches the input
OFFSET_ROLES = ("pair", "source", "sink", "sink_control")

# threshold and overdrive signs of the four corners of the tolerance box
BOX_SIGNS = ((+1, +1), (+1, -1), (-1, +1), (-1, -1))


class OtaError(ValueError):
    """An OTA that cannot be built or biased as asked."""


@dataclass
class Device:
    role:    str
    l:       float
    wf:      float
    fingers: int
    current: float
    vds:     float = 0.6
    vsb:     float = 0.0

    @property
    def dev(self):
        return TYPES[self.role]

    @property
    def w(self):
        return self.wf * self.fingers

    @property
    def density(self):
        return self.current / self.w

    @property
    def count(self):
        return COUNTS[self.role]


# ==================================================================
# Operating point from the tables
# ==================================================================
QUANTITIES = ("vgs", "vth", "vdsat", "gm_w", "gds_w", "gmb_w", "cgg_w", "cjd_w")


def operating_point(tables, corner, temp, device, vds=None, vsb=None):
    """Table quantities of one device at its current density, per um where stored so."""
    vds = device.vds if vds is None else vds
    vsb = device.vsb if vsb is None else vsb
    point = {}
    for quantity in QUANTITIES:
        point[quantity] = tables.at_current_density(corner, device.dev, quantity, temp, device.l,
                                                    device.wf, device.density, vds, vsb)
    point["gm"] = point["gm_w"] * device.w
    point["gds"] = point["gds_w"] * device.w
    point["gmb"] = point["gmb_w"] * device.w
    point["cgg"] = point["cgg_w"] * device.w
    point["cjd"] = point["cjd_w"] * device.w
    point["vov"] = point["vgs"] - point["vth"]
    return point


# ==================================================================
# Node voltages of the bias structure
# ==================================================================
def drain_voltages(vgs, vdd, vx, vout):
    """VDS magnitude of every role, from the VGS magnitudes of every role.

    vbn2 = VGS(ncas_diode) sets the folding node at VGS(ncas_diode) - VGS(ncas),
    and vbp2 = vdd - VSG(pcas_diode) sets the source drains at
    vdd - VSG(pcas_diode) + VSG(pcas). Diodes have VDS = VGS.
    """
    tail_node = vx + vgs["pair"]
    fold = vgs["ncas_diode"] - vgs["ncas"]
    source_drain = vdd - vgs["pcas_diode"] + vgs["pcas"]
    vds = {
        "tail":       vdd - tail_node,
        "pair":       tail_node - fold,
        "sink":       fold,
        "ncas":       vout - fold,
        "pcas":       source_drain - vout,
        "source":     vdd - source_drain,
        "mirror_tail":   vdd - vgs["tail_diode"],
        "mirror_source": vdd - vgs["source_diode"],
        "mirror_pcas":   vdd - vgs["pcas_diode"],
        "ncas_feed":  vdd - vgs["ncas_diode"],
    }
    if "sink_control" in vgs:
        vds["sink_control"] = fold
    if "replica_feed" in vgs:
        vds["replica_feed"] = vdd - vgs["replica_fixed"]
    for role in DIODES:
        if role in vgs:
            vds[role] = vgs[role]
    return vds


def box_point(typical, tol_threshold, tol_overdrive, sign_threshold, sign_overdrive):
    """VGS and saturation voltage of every role at one corner of the tolerance box.

    VT moves by tol_threshold of itself and Vov = VGS - VT by tol_overdrive of
    its magnitude, which may be negative in weak inversion. The saturation
    voltage is the model's vdsat moved with the overdrive.
    """
    vgs, saturation = {}, {}
    for role, point in typical.items():
        vth = point["vth"] * (1.0 + sign_threshold * tol_threshold)
        vov = point["vov"] + sign_overdrive * tol_overdrive * abs(point["vov"])
        vgs[role] = vth + vov
        saturation[role] = point["vdsat"] * (1.0 + sign_overdrive * tol_overdrive)
    return vgs, saturation


def margins(vgs, saturation, vdd, vx, vout):
    """VDS - Vdsat of every role."""
    vds = drain_voltages(vgs, vdd, vx, vout)
    return {role: vds[role] - saturation[role] for role in vds}


def input_range(vgs, saturation, vdd):
    """V_X range in which the tail and the pair stay saturated."""
    fold = vgs["ncas_diode"] - vgs["ncas"]
    high = vdd - vgs["pair"] - saturation["tail"]
    low = fold + saturation["pair"] - vgs["pair"]
    return low, high


def output_range(vgs, saturation, vdd):
    """Output voltage range in which both cascodes stay saturated."""
    fold = vgs["ncas_diode"] - vgs["ncas"]
    source_drain = vdd - vgs["pcas_diode"] + vgs["pcas"]
    return fold + saturation["ncas"], source_drain - saturation["pcas"]


@functools.lru_cache(maxsize=None)
def sigma_vt(device, w, l):
    """Threshold sigma of one device in V; the kit files are read once per size."""
    return mismatch.sigma_vt(device, w, l) * 1e-3


# ==================================================================
# Small-signal figures
# ==================================================================
def output_conductance(points):
    """Conductance of one output: the cascoded sink and pair below, the cascoded source above."""
    pair, ncas = points["pair"], points["ncas"]
    pcas, source = points["pcas"], points["source"]
    sink = sum(points[role]["gds"] for role in SINK_PARTS if role in points)
    down = ncas["gds"] * (sink + pair["gds"]) / (ncas["gm"] + ncas["gmb"])
    up = pcas["gds"] * source["gds"] / (pcas["gm"] + pcas["gmb"])
    return down + up


def dc_gain(side_a, side_b):
    """Differential DC gain in V/V from the operating points of the two output sides."""
    return side_a["pair"]["gm"] / (0.5 * (output_conductance(side_a)
                                          + output_conductance(side_b)))


def offset_sigma(devices, points, nfet, pfet):
    """Input offset sigma in V, each matched pair's threshold mismatch weighted by its gm
    over the input pair's."""
    gm_pair = points["pair"]["gm"]
    total = 0.0
    parts = {}
    for role in OFFSET_ROLES:
        if role not in devices:
            continue
        device = devices[role]
        name = pfet if device.dev == "pfet" else nfet
        sigma_pair = math.sqrt(2.0) * sigma_vt(name, device.w, device.l)
        weight = points[role]["gm"] / gm_pair
        parts[role] = weight * sigma_pair
        total += parts[role] ** 2
    return math.sqrt(total), parts
