# ------------------------------------------------------------------
# ota.py  folded-cascode OTA generator
# ------------------------------------------------------------------
import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from icefloe import otacell
from layout import rows, templates
from layout.rows import ISLAND_GAP, RowError
from layout.tech import MFG_GRID, gate_pitch, placement_grid, routing_grid_m2m3, snap, to_nm

PORTS = list(otacell.PORTS)

# ==================================================================
# Floorplan constants (nm)
# ==================================================================
ROW_GAP = 300          # between the outlines of stacked rows
WELL_SPACE = 1270      # nwell to nwell of another net
WELL_NDIFF = 340       # nwell to n+ diffusion
WELL_ENCL = 180        # nwell around p+ diffusion and n+ tap
TRUNK_PITCH = 700
CHANNEL_EDGE = 600     # row edge to the first trunk
STRAP_WIDTH = 600
STRAP_SPACE = 600      # supply strap to the outer trunk
TRUNK_END = 500        # met3 beyond the outer via of a trunk

# trunks outward from the rows; the n half on the left mirrors the p half
LEFT = ("outn", "foldn", "srcn", "inp", "vbp1", "vbp2", "vbn2", "cmfb")
RIGHT = ("outp", "foldp", "srcp", "inn", "vbp0", "tail", "cmref", "ibias")

# order of the tracks in every row, top down
NET_ORDER = ("tail", "foldn", "foldp", "srcn", "srcp", "outn", "outp", "vbp0", "vbp1", "vbp2",
             "vbn2", "cmref", "ibias", "cmfb", "inp", "inn")

# the two halves of the signal path, left trunk first
HALVES = {"foldn": "foldp", "srcn": "srcp", "outn": "outp", "inp": "inn"}


class LayoutError(ValueError):
    pass


# ==================================================================
# Finger arrangements
# ==================================================================
def common_centroid(a, b, count):
    """Fingers of a and b in one row, both centroids on the row centre.

    Each drain column is shared by two fingers of one device, so the
    order is built from pairs, with a lone finger at each end where the
    pair count is odd.
    """
    if count < 2 or count % 2:
        raise LayoutError(f"common-centroid pair of {count} fingers a side: needs an even count")
    pairs = count // 2
    if pairs % 2 == 0:
        half = [(a, b)[k % 2] for k in range(pairs)]
        order = half + half[::-1]
        return [name for name in order for _ in range(2)]
    middle = [(b, a)[k % 2] for k in range(count - 1)]
    return [a] + [name for name in middle for _ in range(2)] + [a]


def spread(groups, lines):
    """Interdigitate devices over several rows.

    groups is a list of lists of (name, fingers); the members of one group
    are matched and get the same share of every row. Pairs of fingers are
    spread evenly along each row, and odd fingers go to row ends.
    """
    shares = [dict() for _ in range(lines)]
    lone = []
    for group in groups:
        counts = {count for _, count in group}
        if len(counts) != 1:
            raise LayoutError(f"matched devices {[n for n, _ in group]} differ in fingers")
        count = counts.pop()
        base, extra = divmod(count // 2, lines)
        load = [sum(share.values()) for share in shares]
        favoured = sorted(range(lines), key=lambda r: (load[r], r))[:extra]
        for r in range(lines):
            for name, _ in group:
                pairs = base + (r in favoured)
                if pairs:
                    shares[r][name] = pairs
        if count % 2:
            lone.extend(name for name, _ in group)
    if len(lone) > 2 * lines:
        raise LayoutError(f"{len(lone)} odd-fingered devices need more than {lines} rows")

    ends = [[None, None] for _ in range(lines)]
    for index, name in enumerate(lone):
        ends[index % lines][index // lines] = name

    result = []
    for r, share in enumerate(shares):
        rank = {name: k for k, name in enumerate(share)}
        keyed = []
        for name, pairs in share.items():
            for j in range(pairs):
                flip = j % 2
                keyed.append(((j + 0.5) / pairs, rank[name] if not flip else -rank[name], name))
        keyed.sort()
        line = [name for _, _, name in keyed for _ in range(2)]
        left, right = ends[r]
        result.append(([left] if left else []) + line + ([right] if right else []))
    return result


def orient(sequence, table):
    """(gate, left, right) nets of each finger, drains facing their partners."""
    for start in (0, 1):
        fingers = []
        for index, name in enumerate(sequence):
            device = table[name]
            if (index + start) % 2 == 0:
                fingers.append((device["gate"], device["source"], device["drain"]))
            else:
                fingers.append((device["gate"], device["drain"], device["source"]))
        try:
            rows.columns_of(fingers, 0)
        except RowError:
            continue
        return fingers
    raise LayoutError(f"no column order fits the fingers {sequence}")


# ==================================================================
# Rows
# ==================================================================
def _island(table, sequence, dummies=1):
    first = table[sequence[0]]
    for name in sequence:
        device = table[name]
        if (device["wf"], device["l"], device["type"]) != (first["wf"], first["l"], first["type"]):
            raise LayoutError(f"{name} and {sequence[0]} differ in finger size and share a row")
    return {"w": to_nm(first["wf"]), "l": to_nm(first["l"]), "dummies": dummies,
            "fingers": orient(sequence, table), "type": first["type"]}


def _order(nets, places, swap):
    """Track entries of a row, top down.

    The two halves of a pair share one split track where every island
    of the left half lies left of every island of the right half. Other
    pairs take two whole tracks, in the other order where swap is set,
    so that rows of both orders even out the two halves.
    """
    left_of = {right: left for left, right in HALVES.items()}
    entries = []
    for net in NET_ORDER:
        if net not in nets or left_of.get(net) in nets:
            continue
        partner = HALVES.get(net)
        if partner not in nets:
            entries.append(net)
            continue
        left_at, right_at = places.get(net), places.get(partner)
        if left_at and right_at and max(left_at) < min(right_at):
            entries.append((net, partner))
        else:
            entries.extend((partner, net) if swap else (net, partner))
    return entries


def _row(name, body, islands, width, swap=False):
    kinds = {island.pop("type") for island in islands}
    if len(kinds) != 1:
        raise LayoutError(f"row {name} mixes nfet and pfet")
    sd_nets, gate_nets = set(), set()
    places = {}
    for index, island in enumerate(islands):
        for gate, left, right in island["fingers"]:
            gate_nets.add(gate)
            sd_nets.update((left, right))
            for net in (left, right):
                places.setdefault(net, []).append(index)
    if body not in ("vdd", "vss"):
        sd_nets.add(body)
    sd_nets -= {"vdd", "vss"}
    for net in sd_nets | gate_nets:
        if net not in NET_ORDER:
            raise LayoutError(f"row {name}: net {net} has no place in the track order")
    return {"name": name, "kind": "n" if kinds.pop() == "nfet" else "p", "body": body,
            "width": width, "islands": islands,
            "tracks": _order(sd_nets, places, swap),
            "gate_tracks": _order(gate_nets, {}, swap)}


def _lines_needed(table, groups, width):
    """Rows that a spread group takes at the given row width."""
    first = table[groups[0][0][0]]
    pitch = gate_pitch(to_nm(first["l"]))
    per_line = (width - 250) // pitch - 2
    total = sum(count for group in groups for _, count in group)
    lines = max(1, math.ceil(total / per_line))
    while True:
        arranged = spread(groups, lines)
        if max(len(line) for line in arranged) <= per_line:
            return arranged
        lines += 1


def floorplan(devices):
    """Rows of the OTA from the bottom up, and the row width."""
    table = {row["name"]: row for row in otacell.instances(devices)}
    fingers = {name: row["fingers"] for name, row in table.items()}

    # rows whose width is fixed by their devices
    sinks = _island(table, common_centroid("XSINKN", "XSINKP", fingers["XSINKN"]))
    controls = _island(table, common_centroid("XSINKCONTROLN", "XSINKCONTROLP",
                                              fingers["XSINKCONTROLN"]))
    # input pair as a cross-quad over two rows where each row can hold an even share
    count = fingers["XPAIRN"]
    if count % 4 == 0:
        pairs = [_island(table, common_centroid("XPAIRN", "XPAIRP", count // 2)),
                 _island(table, common_centroid("XPAIRP", "XPAIRN", count // 2))]
    else:
        pairs = [_island(table, common_centroid("XPAIRN", "XPAIRP", count))]
    ncas_n = _island(table, ["XNCASN"] * fingers["XNCASN"])
    ncas_p = _island(table, ["XNCASP"] * fingers["XNCASP"])
    pcas_n = _island(table, ["XPCASN"] * fingers["XPCASN"])
    pcas_p = _island(table, ["XPCASP"] * fingers["XPCASP"])
    fixed = _island(table, ["XREPLICAFIXED"] * fingers["XREPLICAFIXED"])
    control = _island(table, ["XREPLICACONTROL"] * fingers["XREPLICACONTROL"])
    ncas_diode = _island(table, ["XNCASDIODE"] * fingers["XNCASDIODE"], dummies=0)
    pcas_diode = _island(table, ["XPCASDIODE"] * fingers["XPCASDIODE"], dummies=0)
    fixed_rows = {
        "sink":    [sinks],
        "control": [controls],
        "cascode": [ncas_n, ncas_p],
        "replica": [fixed, control, ncas_diode],
        "pcas":    [pcas_n, pcas_diode, pcas_p],
        "pair":    pairs[:1],
    }
    width = max(sum(rows.island_width(i) for i in islands) + ISLAND_GAP * (len(islands) - 1)
                for islands in fixed_rows.values())
    width = snap(width + 2 * MFG_GRID + 100)

    # interdigitated mirrors, as many rows as the width asks for
    group = lambda *names: [(name, fingers[name]) for name in names]
    sources = _lines_needed(table, [group("XSOURCEN", "XSOURCEP"), group("XREPLICAFEED"),
                                    group("XNCASFEED"), group("XSOURCEDIODE")], width)
    tails = _lines_needed(table, [group("XTAIL"), group("XTAILDIODE")], width)
    bias = _lines_needed(table, [group("XMIRRORPCAS"), group("XREF"), group("XMIRRORTAIL"),
                                 group("XMIRRORSOURCE")], width)

    plan = []
    for k, line in enumerate(bias):
        plan.append(_row(f"bias{k}", "vss", [_island(table, line)], width))
    plan.append(_row("replica", "vss", fixed_rows["replica"], width))
    plan.append(_row("sink", "vss", fixed_rows["sink"], width, swap=True))
    plan.append(_row("control", "vss", fixed_rows["control"], width))
    plan.append(_row("cascode", "vss", fixed_rows["cascode"], width))
    for k, island in enumerate(pairs):
        plan.append(_row(f"pair{k}", "tail", [island], width, swap=k % 2 == 1))
    for k, line in enumerate(tails):
        plan.append(_row(f"tail{k}", "vdd", [_island(table, line)], width))
    plan.append(_row("pcas", "vdd", fixed_rows["pcas"], width))
    for k, line in enumerate(sources):
        plan.append(_row(f"source{k}", "vdd", [_island(table, line)], width, swap=k % 2 == 1))
    return plan, width


# ==================================================================
# Cell
# ==================================================================
def _bbox(params):
    return rows.ROW.bbox(params=params)


def _rect(design, layer, x0, y0, x1, y1):
    design.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"]))


def generate(devices):
    """Draw the OTA from the checked device table of the sizing result."""
    plan, width = floorplan(devices)
    design = Design(name="ota", libname="icefloe")
    grid = placement_grid()

    left_width = STRAP_WIDTH + STRAP_SPACE + TRUNK_PITCH * (len(LEFT) - 1) + CHANNEL_EDGE
    x0 = snap(left_width + 400)
    trunk_x = {}
    for k, net in enumerate(LEFT):
        trunk_x[net] = x0 - CHANNEL_EDGE - k * TRUNK_PITCH
    for k, net in enumerate(RIGHT):
        trunk_x[net] = x0 + width + CHANNEL_EDGE + k * TRUNK_PITCH
    vdd_x = (trunk_x[LEFT[-1]] - STRAP_SPACE - STRAP_WIDTH, trunk_x[LEFT[-1]] - STRAP_SPACE)
    vss_x = (trunk_x[RIGHT[-1]] + STRAP_SPACE, trunk_x[RIGHT[-1]] + STRAP_SPACE + STRAP_WIDTH)

    # stack the rows, with well spacing where the well changes
    placed = []
    cursor = 2000
    previous = None
    for params in plan:
        params = dict(params)
        name = params.pop("name")
        box = _bbox(params)
        well = {"n": None, "p": params["body"]}[params["kind"]]
        gap = ROW_GAP
        if previous is not None and well != previous["well"]:
            gap = max(gap, WELL_SPACE + 2 * WELL_ENCL if previous["well"] and well
                      else WELL_NDIFF + WELL_ENCL + 600)
        y = snap(cursor + gap - box[0][1]) if previous else snap(cursor - box[0][1])
        inst = rows.ROW.generate(name=name, params=params)
        design.place(inst, grid, [x0 // MFG_GRID, y // MFG_GRID])
        entry = {"name": name, "inst": inst, "y": y, "box": box, "well": well, "params": params}
        placed.append(entry)
        previous = entry
        cursor = y + box[1][1]

    # wells: one per run of rows on the same well net
    runs = []
    for k, entry in enumerate(placed):
        if entry["well"] is None:
            continue
        if runs and runs[-1][-1] is placed[k - 1] and runs[-1][-1]["well"] == entry["well"]:
            runs[-1].append(entry)
        else:
            runs.append([entry])
    for run in runs:
        low, high = run[0], run[-1]
        _rect(design, "nwell", x0 - WELL_ENCL, low["y"] + low["box"][0][1] + 125 - WELL_ENCL,
              x0 + width + WELL_ENCL, high["y"] + high["box"][1][1])

    # tracks of every row, gathered by net
    tracks = {}
    for entry in placed:
        for pin in entry["inst"].pins.values():
            if pin.layer[0] != "met2":
                continue
            xy = np.asarray(pin.xy)
            y = int((xy[0][1] + xy[1][1]) // 2)
            tracks.setdefault(pin.netname, []).append(y)
    for net in tracks:
        if net not in trunk_x:
            raise LayoutError(f"net {net} has tracks and no trunk")

    # trunks on met3, each track extended to its trunk on met2
    xs = sorted(set(trunk_x.values()) | {x0, x0 + width})
    ys = sorted({y for values in tracks.values() for y in values})
    route = routing_grid_m2m3(xs, ys, templates.VIA2)
    col = {x: i for i, x in enumerate(xs)}
    row_of = {y: j for j, y in enumerate(ys)}
    for net, values in sorted(tracks.items()):
        i = col[trunk_x[net]]
        edge = col[x0] if net in LEFT else col[x0 + width]
        for y in values:
            design.route(grid=route, mn=[[edge, row_of[y]], [i, row_of[y]]])
            design.via(grid=route, mn=[[i, row_of[y]]])
        low, high = min(values), max(values)
        x = trunk_x[net]
        half = 165
        box = [[x - half, low - TRUNK_END], [x + half, high + TRUNK_END]]
        _rect(design, "met3", *box[0], *box[1])
        if net in PORTS:
            design.append(Pin(xy=np.array(box), layer=["met3", "pin"], netname=net, name=net))

    # supply straps, and the rails of each row out to their strap
    for supply, (sx0, sx1) in (("vdd", vdd_x), ("vss", vss_x)):
        rails = []
        for entry in placed:
            pin = entry["inst"].pins["rail"]
            if pin.netname != supply:
                continue
            xy = np.asarray(pin.xy)
            ry0, ry1 = int(xy[0][1]), int(xy[1][1])
            rails.append((ry0, ry1))
            if supply == "vdd":
                _rect(design, "met1", sx0, ry0, x0, ry1)
            else:
                _rect(design, "met1", x0 + width, ry0, sx1, ry1)
        if not rails:
            raise LayoutError(f"no row is tied to {supply}")
        box = [[sx0, min(r[0] for r in rails)], [sx1, max(r[1] for r in rails)]]
        _rect(design, "met1", *box[0], *box[1])
        design.append(Pin(xy=np.array(box), layer=["met1", "pin"], netname=supply, name=supply))
    return design
