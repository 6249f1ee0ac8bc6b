# ------------------------------------------------------------------
# otacell.py  OTA cell sizes read from the sizing result
# ------------------------------------------------------------------
import json
import math

from icefloe import ota
from icefloe.cells import DEVICE_LIMITS, KIT, CellError, on_grid, read_text

CELL = "ota"
PORTS = ("inp", "inn", "outp", "outn", "cmfb", "cmref", "ibias", "vdd", "vss")
MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}

# the reference diode's gate and drain are the ibias port
GATE_NETS = {"vbn1": "ibias"}

# instances of each role: name, drain, source; the gate and body follow the role
#   side n carries inp to outn, side p carries inn to outp
INSTANCES = {
    "tail":          [("XTAIL",          "tail",  "vdd")],
    "pair":          [("XPAIRN",         "foldn", "tail"),  ("XPAIRP",   "foldp", "tail")],
    "sink":          [("XSINKN",         "foldn", "vss"),   ("XSINKP",   "foldp", "vss")],
    "sink_control":  [("XSINKCONTROLN",  "foldn", "vss"),   ("XSINKCONTROLP", "foldp", "vss")],
    "ncas":          [("XNCASN",         "outn",  "foldn"), ("XNCASP",   "outp",  "foldp")],
    "pcas":          [("XPCASN",         "outn",  "srcn"),  ("XPCASP",   "outp",  "srcp")],
    "source":        [("XSOURCEN",       "srcn",  "vdd"),   ("XSOURCEP", "srcp",  "vdd")],
    "ref":           [("XREF",           "ibias", "vss")],
    "mirror_tail":   [("XMIRRORTAIL",    "vbp0",  "vss")],
    "tail_diode":    [("XTAILDIODE",     "vbp0",  "vdd")],
    "mirror_source": [("XMIRRORSOURCE",  "vbp1",  "vss")],
    "source_diode":  [("XSOURCEDIODE",   "vbp1",  "vdd")],
    "mirror_pcas":   [("XMIRRORPCAS",    "vbp2",  "vss")],
    "pcas_diode":    [("XPCASDIODE",     "vbp2",  "vdd")],
    "ncas_feed":     [("XNCASFEED",      "vbn2",  "vdd")],
    "ncas_diode":    [("XNCASDIODE",     "vbn2",  "vss")],
    "replica_fixed":   [("XREPLICAFIXED",   "cmref", "vss")],
    "replica_control": [("XREPLICACONTROL", "cmref", "vss")],
    "replica_feed":    [("XREPLICAFEED",    "cmref", "vdd")],
}

# comment lines of the netlist, each over the roles it heads
GROUPS = (
    ("input pair and tail",          ("tail", "pair")),
    ("folding sinks and cascodes",   ("sink", "sink_control", "ncas")),
    ("output sources and cascodes",  ("source", "pcas")),
    ("bias from ibias",              ("ref", "mirror_tail", "tail_diode", "mirror_source",
                                      "source_diode", "mirror_pcas", "pcas_diode",
                                      "ncas_feed", "ncas_diode")),
    ("common-mode reference",        ("replica_feed", "replica_fixed", "replica_control")),
)

KEYS = ("type", "count", "gate", "body", "w", "l", "wf", "fingers", "current_ua")


def _number(where, value, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CellError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise CellError(f"{where}: expected a finite number, got {value!r}")
    if whole and (not isinstance(value, int) or value < 1):
        raise CellError(f"{where}: expected a whole number of at least 1, got {value!r}")
    if not whole and value <= 0:
        raise CellError(f"{where}: expected a positive number, got {value!r}")
    return value


def _gate_net(gate, side):
    if gate == "input":
        return ("inp", "inn")[side]
    return GATE_NETS.get(gate, gate)


def _check_device(role, row, models):
    where = f"ota.devices.{role}"
    if not isinstance(row, dict):
        raise CellError(f"{where}: expected a table")
    for key in row:
        if key not in KEYS:
            raise CellError(f"{where}.{key}: unknown key")
    for key in KEYS:
        if key not in row:
            raise CellError(f"{where}.{key}: missing key")

    # the roles are wired by the template, so the result must agree with it
    _number(f"{where}.count", row["count"], whole=True)
    expected = {"type": ota.TYPES[role], "count": ota.COUNTS[role], "gate": ota.GATES[role],
                "body": ota.body(role)}
    for key, value in expected.items():
        if row[key] != value:
            raise CellError(f"{where}.{key}: {row[key]!r}, the OTA cell needs {value!r}")

    w = _number(f"{where}.w", row["w"])
    l = _number(f"{where}.l", row["l"])
    wf = _number(f"{where}.wf", row["wf"])
    fingers = _number(f"{where}.fingers", row["fingers"], whole=True)
    _number(f"{where}.current_ua", row["current_ua"])

    limits = DEVICE_LIMITS[models[row["type"]]]
    for key, value in (("l", l), ("wf", wf)):
        if not on_grid(value):
            raise CellError(f"{where}.{key}: {value} um is off the 0.005 um manufacturing grid")
    if l < limits["min_l"] - 1e-9:
        raise CellError(f"{where}.l: {l} um is below the {limits['min_l']} um minimum")
    if wf < limits["min_w"] - 1e-9:
        raise CellError(f"{where}.wf: {wf} um is below the {limits['min_w']} um minimum")
    if abs(w - wf * fingers) > 1e-6:
        raise CellError(f"{where}.w: {w} um is not {fingers} fingers of {wf} um")
    return {"type": row["type"], "model": models[row["type"]], "w": round(wf * fingers, 4),
            "l": l, "wf": wf, "fingers": fingers, "current_ua": row["current_ua"]}


def check_sizing(data):
    """Return the OTA's devices from a sizing result, or raise CellError."""
    if not isinstance(data, dict):
        raise CellError("sizing result: expected a table")
    if "kit" not in data:
        raise CellError("sizing result: kit: missing key")
    if data["kit"] != KIT:
        raise CellError(f"kit {data['kit']!r} is not supported: only {KIT!r} is")
    models = data.get("devices")
    if not isinstance(models, dict):
        raise CellError("sizing result: devices: missing key")
    for kind, name in MODELS.items():
        if models.get(kind) != name:
            raise CellError(f"devices.{kind}: {models.get(kind)!r}, the OTA cell is drawn "
                            f"with {name}")
    block = data.get("ota")
    devices = block.get("devices") if isinstance(block, dict) else None
    if not isinstance(devices, dict):
        raise CellError("sizing result: ota.devices: missing key")
    for role in devices:
        if role not in INSTANCES:
            raise CellError(f"ota.devices.{role}: unknown device")
    checked = {}
    for role in INSTANCES:
        if role not in devices:
            raise CellError(f"ota.devices.{role}: missing device")
        checked[role] = _check_device(role, devices[role], MODELS)
    return checked


def microns(value):
    """A size in um as the netlist writes it, to the 0.005 um grid."""
    return f"{value:.3f}".rstrip("0").rstrip(".")


def instances(devices):
    """Every instance line's fields: name, drain, gate, source, body and sizes."""
    rows = []
    for role, placed in INSTANCES.items():
        device = devices[role]
        for side, (name, drain, source) in enumerate(placed):
            body = ota.body(role)
            rows.append({"name": name, "role": role, "drain": drain,
                         "gate": _gate_net(ota.GATES[role], side), "source": source,
                         "body": source if body == "source" else body, **device})
    return rows


def read_sizing(path):
    """Read a sizing result file as plain data."""
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as err:
        raise CellError(f"{path}: not valid JSON ({err})") from err
    return data
