# ------------------------------------------------------------------
# cmfb.py  switched-capacitor common-mode feedback generator
# ------------------------------------------------------------------
import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from icefloe import integratorcell
from layout import mim_unit, templates, tgate
from layout.gdsout import flat_shapes
from layout.tech import MFG_GRID, placement_grid

PORTS = list(integratorcell.PORTS["cmfb"])

# ==================================================================
# Floorplan constants (nm)
# ==================================================================
SLOT_PITCH  = 1680        # gate pad of one tgate to the columns of the next
FIRST_SLOT  = 1150        # axis to the origin of the innermost tgate
COLUMNS     = (100, 800)  # drop places over a tgate strap, from the tgate origin
WIRE        = 400         # met3 drops and tabs, met4 plate wires
PAD         = 500         # met3 of a via2 and via3 stack, above the m3.6 area
M3_SPACE    = 300
BUS_WIDTH   = 280
BUS_SPACE   = 140
CAP_GAP     = 1700        # capm to capm of neighbouring units
CAPM_M3     = 1340        # capm to met3 of another plate or of no plate
STRAP_SPACE = 300         # outermost shape to the vss strap
STRAP_WIDTH = 400
SEARCH_STEP = 50

# Every capm keeps 1.34 um from any met3 that is not its own plate, which is
# Magic's capm.11 and covers the deck's capm.2b and capm.2b_a. The gap of
# 1.7 um between units keeps each plate 1.4 um from its neighbour's capm.

# ==================================================================
# Switch groups
# ==================================================================
# Phase 1 takes the lower row and phase 2 the upper row, mirrored about
# their shared vdd rail; groups are listed from the axis outward. Nets
# named with {s} belong to one side. Strap a runs over the nfet and couples
# more to its gate's clock, strap b over the pfet and its complement.
# The control and reference switches both put rt on strap a, so each clock
# couples onto rt as its complement does and no clock charge is carried
# between the control node and cmref. The control node and cmref take strap
# b, where each couples more to the complement of its switch's clock. With
# the control node on strap a, phi1 would outweigh phi1b on it, move the
# output common mode in every phase 2 and put the settling at the
# slow-and-cold crossing past its row (the CP integrator datasheet, Section
# 3.11). The vcmo switch is turned so that vcmo sits on the strap nearest
# the buses.
ROWS = (
    ("phi1", (("output",    "common_mode.switches.output",    "rb{s}", "out{s}"),
              ("control",   "common_mode.switches.control",   "rt{s}", "ctrl"))),
    ("phi2", (("reference", "common_mode.switches.reference", "rt{s}", "cmref"),
              ("vcmo",      "common_mode.switches.vcmo",      "vcmo",  "rb{s}"))),
)

# capacitors from the axis outward: key, top net, bottom net
CAPACITORS = (
    ("common_mode.cc_units", "ctrl",  "out{s}"),
    ("common_mode.cr_units", "rt{s}", "rb{s}"),
)

# buses above the phase-2 row, bottom up; vcmo is met2 from its strap
BUSES = ("vcmo", "rb{s}", "out{s}", "rt{s}", "ctrl")
CROSSING = ("vcmo", "ctrl")

MIRROR = {"R0": "MY", "MX": "R180"}


class LayoutError(ValueError):
    pass


def cell_params(data, cells):
    """Generator parameters from a sizing result and the leaf cells, or CellError."""
    units, _ = integratorcell.check_sizing(data, cells)
    return {"units": units, "tgate": cells["tgate"], "mim_unit": cells["mim_unit"]}


# ==================================================================
# Geometry helpers
# ==================================================================
def _mapped(box, x, y, transform):
    sx = -1 if transform in ("MY", "R180") else 1
    sy = -1 if transform in ("MX", "R180") else 1
    xs = sorted((x + sx * box[0], x + sx * box[2]))
    ys = sorted((y + sy * box[1], y + sy * box[3]))
    return (xs[0], ys[0], xs[1], ys[1])


def _flipped(box):
    return (-box[2], box[1], -box[0], box[3])


def _centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def _distance(first, second):
    dx = max(0, first[0] - second[2], second[0] - first[2])
    dy = max(0, first[1] - second[3], second[1] - first[3])
    return math.hypot(dx, dy)


def _cell_template(module, params):
    """A template of a leaf cell as its own generator draws it."""
    boxes, pins = flat_shapes(module.generate(params))
    name = module.__name__.rsplit(".", 1)[-1]

    def draw(_params):
        shapes = templates.Shapes()
        for (layer, purpose), box in boxes:
            shapes.add(layer, *box, purpose=purpose)
        for pin, (layer, box) in pins.items():
            shapes.pin(pin, layer, box)
        return shapes

    draw.__name__ = name
    return templates.make_template(name, draw), boxes, pins


class _Drawing:
    """The design with every P-side element and its mirror on the N side."""

    def __init__(self):
        self.design = Design(name="cmfb", libname="icefloe")
        self.grid = placement_grid()
        self.count = 0
        self.metal = {"met3": [], "met4": []}

    def place(self, template, x, y, transform="R0"):
        for px, pt in ((x, transform), (-x, MIRROR[transform])):
            self.count += 1
            inst = template.generate(name=f"i{self.count}", transform=pt)
            self.design.place(inst, self.grid, [px // MFG_GRID, y // MFG_GRID])

    def rect(self, layer, box, mirrored=True, net=None, plate=False):
        boxes = (box, _flipped(box)) if mirrored else (box,)
        for index, item in enumerate(boxes):
            self.design.append(Rect(xy=[[item[0], item[1]], [item[2], item[3]]],
                                    layer=[layer, "drawing"]))
            if layer in self.metal and net is not None:
                self.metal[layer].append((item, _side(net, index), plate))

    def pin(self, name, layer, box):
        self.design.append(Pin(xy=np.array([[box[0], box[1]], [box[2], box[3]]]),
                               layer=[layer, "pin"], netname=name, name=name))

    def clear(self, layer, box, net, space):
        """Whether box and its mirror keep space from every wire on layer.

        Only the plates of the net itself may be touched: two wires of one
        net that overlap would merge their vias into one long cut.
        """
        for index, item in enumerate((box, _flipped(box))):
            mine = _side(net, index)
            for other, other_net, plate in self.metal[layer]:
                if plate and other_net == mine:
                    continue
                if _distance(item, other) < space:
                    return False
        return _distance(box, _flipped(box)) >= space or net in CROSSING


def _side(net, index):
    return net.format(s="pn"[index])


# ==================================================================
# Switch rows
# ==================================================================
def _slot_x(slot):
    return -(FIRST_SLOT + slot * SLOT_PITCH)


def _rows(units, pins):
    """Slots, straps and phase of every group, by row."""
    vdd_y = _centre(pins["vdd"][1])[1]
    rows = []
    for index, (phase, groups) in enumerate(ROWS):
        transform = "MX" if index else "R0"
        origin = 2 * vdd_y if index else 0
        first = 0
        placed = []
        for name, where, net_a, net_b in groups:
            count = units[where]
            placed.append({"name": name, "slots": list(range(first, first + count)),
                           "nets": {"a": net_a, "b": net_b}})
            first += count
        rows.append({"phase": phase, "transform": transform, "y": origin,
                     "groups": placed, "slots": first})
    return rows


def _strap(pins, row, strap):
    return _mapped(pins[strap][1], 0, row["y"], row["transform"])


def _draw_rows(drawing, rows, cell, boxes, pins):
    outer = {}
    for row in rows:
        transform, y = row["transform"], row["y"]
        last = _slot_x(row["slots"] - 1)

        for group in row["groups"]:
            for slot in group["slots"]:
                drawing.place(cell, _slot_x(slot), y, transform)

            # one strap along the group on each side of the gate
            inner, outermost = _slot_x(group["slots"][0]), _slot_x(group["slots"][-1])
            for strap in ("a", "b"):
                x0, y0, x1, y1 = _strap(pins, row, strap)
                drawing.rect("met2", (outermost + x0, y0, inner + x1, y1))

        # The tgate's gate pads are narrower than a via1 with its enclosure, so
        # the via's met1 widens each pad outward, away from the tgate's columns.
        lines = []
        for gate in ("en", "enb"):
            pad = _mapped(pins[gate][1], 0, y, transform)
            via_x = pad[2] - templates.R["via1"] // 2 - templates.R["via1_m1_encl"]
            via_y = _centre(pad)[1]
            for slot in range(row["slots"]):
                drawing.place(templates.VIA1, _slot_x(slot) + via_x, via_y)
            half = templates.R["via1"] // 2 + templates.R["via1_m2_encl_end"]
            line = (last + via_x - half, via_y - BUS_WIDTH // 2,
                    -(last + via_x - half), via_y + BUS_WIDTH // 2)
            drawing.rect("met2", line, mirrored=False)
            lines.append(line)
        row["lines"] = lines

        # wells, implants and rails as strips over the whole row
        for (layer, purpose), box in boxes:
            if layer in ("nwell", "nsdm", "psdm"):
                x0, y0, x1, y1 = _mapped(box, 0, y, transform)
                drawing.rect(layer, (last + x0, y0, -(last + x0), y1), mirrored=False)
        for rail in ("vss", "vdd"):
            x0, y0, x1, y1 = _mapped(pins[rail][1], 0, y, transform)
            row[rail] = (last + x0, y0, -(last + x0), y1)
        outer[row["phase"]] = min(line[0] for line in lines)
    return min(outer.values())


# ==================================================================
# Drops from the straps to the buses
# ==================================================================
def _drops(rows):
    """(row, group, strap, net) of every strap that meets a bus."""
    wanted = []
    for row in rows:
        for group in row["groups"]:
            for strap, net in group["nets"].items():
                if net in BUSES and net != "vcmo":
                    wanted.append((row["phase"], group["name"], strap, net))
    return wanted


def _columns(rows, wanted):
    """A column (slot, offset) for every drop, no two alike.

    A phase-1 drop runs up through the phase-2 row, so a column holds one
    drop of either row.
    """
    groups = {(row["phase"], group["name"]): group for row in rows for group in row["groups"]}
    options = {drop: [(slot, offset) for slot in groups[drop[:2]]["slots"] for offset in COLUMNS]
               for drop in wanted}
    order = sorted(wanted, key=lambda drop: len(options[drop]))
    chosen = {}

    def search(index):
        if index == len(order):
            return True
        drop = order[index]
        for column in options[drop]:
            if column in chosen.values():
                continue
            chosen[drop] = column
            if search(index + 1):
                return True
            del chosen[drop]
        return False

    if not search(0):
        raise LayoutError("no free column is left for a drop from every strap to its bus; "
                          "the switch groups need more tgates")
    return chosen


# ==================================================================
# Buses
# ==================================================================
def _bus_rows(pins, upper):
    """Bus centres, bottom up above the top strap of the phase-2 row and the met2 of
    a drop's via2 on it, which is taller than the strap."""
    pad = templates.R["via2"] // 2 + templates.R["via2_m2_encl"]
    top_strap = max(max(box[3], _centre(box)[1] + pad)
                    for box in (_strap(pins, upper, strap) for strap in ("a", "b")))
    pitch = BUS_WIDTH + BUS_SPACE
    return {net: top_strap + BUS_SPACE + BUS_WIDTH // 2 + k * pitch
            for k, net in enumerate(BUSES)}


def _port_strap(upper, net):
    """The group of the upper row that holds a port net, and the net's strap."""
    for group in upper["groups"]:
        for strap, name in group["nets"].items():
            if name == net:
                return group, strap
    raise LayoutError(f"no switch of the phase-2 row holds {net}")


def _draw_ports_of_upper_row(drawing, pins, upper, bus_y, taps):
    """cmref straps joined across the axis and the vcmo straps up to their bus."""
    group, strap = _port_strap(upper, "cmref")
    x0, y0, x1, y1 = _strap(pins, upper, strap)
    inner = _slot_x(group["slots"][0])
    drawing.rect("met2", (inner + x0, y0, -(inner + x0), y1), mirrored=False)
    cmref_y = (y0 + y1) // 2

    group, strap = _port_strap(upper, "vcmo")
    x0, y0, x1, y1 = _strap(pins, upper, strap)
    x = _slot_x(group["slots"][0]) + (x0 + x1) // 2
    drawing.rect("met2", (x - BUS_WIDTH // 2, y0, x + BUS_WIDTH // 2,
                          bus_y["vcmo"] + BUS_WIDTH // 2))
    taps["vcmo"].append(x)
    return cmref_y


def _draw_drops(drawing, pins, rows, bus_y, taps):
    wanted = _drops(rows)
    chosen = _columns(rows, wanted)
    by_phase = {row["phase"]: row for row in rows}
    for drop in wanted:
        phase, _, strap, net = drop
        slot, offset = chosen[drop]
        x = _slot_x(slot) + offset
        y = _centre(_strap(pins, by_phase[phase], strap))[1]
        top = bus_y[net]
        drawing.rect("met3", (x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, top + WIRE // 2),
                     net=net)
        drawing.place(templates.VIA2, x, y)
        drawing.place(templates.VIA2, x, top)
        taps[net].append(x)


def _draw_buses(drawing, bus_y, taps):
    half = templates.R["via2"] // 2 + templates.R["via2_m2_encl_end"]
    boxes = {}
    for net, xs in taps.items():
        if not xs:
            raise LayoutError(f"bus {net} has nothing on it")
        y = bus_y[net]
        x0, x1 = min(xs) - half, max(xs) + half
        if net in CROSSING:
            box = (x0, y - BUS_WIDTH // 2, -x0, y + BUS_WIDTH // 2)
            drawing.rect("met2", box, mirrored=False)
        else:
            if 2 * -x1 < BUS_SPACE:
                raise LayoutError(f"bus {net} reaches the axis")
            box = (x0, y - BUS_WIDTH // 2, x1, y + BUS_WIDTH // 2)
            drawing.rect("met2", box)
        boxes[net] = box
    return boxes


# ==================================================================
# Capacitors
# ==================================================================
def _draw_capacitors(drawing, units, unit, unit_pins, params, bus_y, taps):
    """Units from the axis outward above the buses; returns their outer edge."""
    width = round(params["w"] * 1000)
    plate = unit_pins["bot"][1]
    top_plate = unit_pins["top"][1]
    highest = max(bus_y.values()) + PAD // 2
    cap_y = -(-(highest + CAPM_M3) // MFG_GRID) * MFG_GRID
    capacitors = []
    for where, top_net, bottom_net in CAPACITORS:
        capacitors += [(top_net, bottom_net)] * units[where]

    places = []
    for index, (top_net, bottom_net) in enumerate(capacitors):
        right = -(CAP_GAP // 2 + index * (width + CAP_GAP))
        left = right - width
        places.append((left, right, top_net, bottom_net))
        drawing.place(unit, left, cap_y)
        drawing.rect("met3", _mapped(plate, left, cap_y, "R0"), net=bottom_net, plate=True)
        drawing.rect("met4", _mapped(top_plate, left, cap_y, "R0"), net=top_net, plate=True)

    for left, right, top_net, bottom_net in places:
        centre = (left + right) // 2

        # bottom plate: met3 tab down to its bus
        def tab(x, y=bus_y[bottom_net]):
            return (x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, cap_y + plate[1] + 100)
        x = _search(drawing, "met3", bottom_net, tab, left + WIRE // 2, right - WIRE // 2, centre)
        drawing.rect("met3", tab(x), net=bottom_net)
        drawing.place(templates.VIA2, x, bus_y[bottom_net])
        taps[bottom_net].append(x)

        # top plate: met4 down to a via2 and via3 stack on its bus
        y = bus_y[top_net]

        def stack(x):
            return (x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        x = _search(drawing, "met3", top_net, stack, left + top_plate[0] + WIRE // 2,
                    left + top_plate[2] - WIRE // 2, centre)
        drawing.rect("met3", stack(x), net=top_net)
        drawing.rect("met4", (x - WIRE // 2, y - WIRE // 2, x + WIRE // 2,
                              cap_y + top_plate[1] + 100), net=top_net)
        drawing.place(templates.VIA2, x, y)
        drawing.place(templates.VIA3, x, y)
        taps[top_net].append(x)
    return min(left for left, _, _, _ in places) + plate[0]


def _search(drawing, layer, net, shape, low, high, start):
    """The place nearest start in [low, high] whose shape keeps clear of other nets."""
    if low > high:
        raise LayoutError(f"no room for the {net} wire of a capacitor unit")
    steps = int((high - low) // SEARCH_STEP) + 1
    places = sorted((low + k * SEARCH_STEP for k in range(steps)), key=lambda x: abs(x - start))
    for x in places:
        if drawing.clear(layer, shape(x), net, M3_SPACE):
            return x
    raise LayoutError(f"no clear place for the {net} wire of a capacitor unit")


# ==================================================================
# Cell
# ==================================================================
def generate(params):
    """Draw the SC-CMFB from its unit counts and the leaf cells (um)."""
    units = params["units"]
    cell, boxes, pins = _cell_template(tgate, params["tgate"])
    unit, _, unit_pins = _cell_template(mim_unit, params["mim_unit"])
    drawing = _Drawing()

    # switches and their buses
    rows = _rows(units, pins)
    row_outer = _draw_rows(drawing, rows, cell, boxes, pins)
    lower, upper = rows
    bus_y = _bus_rows(pins, upper)
    taps = {net: [] for net in BUSES}
    cmref_y = _draw_ports_of_upper_row(drawing, pins, upper, bus_y, taps)
    _draw_drops(drawing, pins, rows, bus_y, taps)

    # capacitors, then the buses over everything tapped
    cap_outer = _draw_capacitors(drawing, units, unit, unit_pins, params["mim_unit"],
                                 bus_y, taps)
    bus_boxes = _draw_buses(drawing, bus_y, taps)

    # vss straps outside everything, joining the two vss rails
    strap_x1 = min(row_outer, cap_outer) - STRAP_SPACE
    strap_centre = strap_x1 - STRAP_WIDTH // 2
    reach = templates.R["via1"] // 2 + templates.R["via1_m2_encl_end"]
    for row in rows:
        box = row["vss"]
        drawing.rect("met1", (strap_centre - reach, box[1], -(strap_centre - reach), box[3]),
                     mirrored=False)
        drawing.rect("met1", row["vdd"], mirrored=False)
        drawing.place(templates.VIA1, strap_centre, _centre(box)[1])
    drawing.rect("met2", (strap_x1 - STRAP_WIDTH, lower["vss"][1], strap_x1, upper["vss"][3]))

    # ports on their metal, the crossing nets on the axis
    half = 200
    for net in CROSSING:
        box = bus_boxes[net]
        drawing.pin(net, "met2", (-half, box[1], half, box[3]))
    box = bus_boxes["out{s}"]
    x = _centre(box)[0]
    drawing.pin("outp", "met2", (x - half, box[1], x + half, box[3]))
    drawing.pin("outn", "met2", _flipped((x - half, box[1], x + half, box[3])))
    drawing.pin("cmref", "met2", (-half, cmref_y - BUS_WIDTH // 2 + 10,
                                  half, cmref_y + BUS_WIDTH // 2 - 10))
    for row in rows:
        for name, line in zip((row["phase"], row["phase"] + "b"), row["lines"]):
            drawing.pin(name, "met2", (-half, line[1], half, line[3]))
    for name in ("vss", "vdd"):
        box = lower[name]
        drawing.pin(name, "met1", (-half, box[1], half, box[3]))
    return drawing.design
